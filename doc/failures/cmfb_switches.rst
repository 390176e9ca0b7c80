CMFB switches open at ss_cold
=============================

Symptom
  The first-cut CMFB switches (0.5/0.13 um NMOS) were 0.86 MOhm at VCMO at ss_cold and open on an output above about 0.6 V, so in the sensing phase the CMFB averaged one output instead of the common mode.

Cause
  At ss_cold, 1.08 V and -40 C the minimum-length NMOS threshold is 0.55 V before body effect, so a gate at VDD leaves no overdrive at mid-rail.

Fix
  - VCMO side: 0.5/0.5 um NMOS (threshold 0.37 V), 33 kOhm at 0.54 V, a 3.3 ns time constant with Cs.
  - Output side: a 1/0.5 um NMOS in parallel with a 2/0.13 um PMOS driven by PH1, which is low through all of PH2. The pair is at most 19 kOhm over 0.30 to 0.78 V (at 0.6 V). The PMOS also conducts in the non-overlap gaps, when the VCMO and cmc sides are open, so it moves no charge, and it turns off before the VCMO switch turns on.
  - vbn and cmc side: both sampling capacitors share their right plate, which sees the same level on both sides, so two switches replace four. They are 0.5/0.3 um NMOS, 6.5 kOhm at 0.34 V. With 1 um wide switches on the VCMO and cmc sides, their channel charge moved the output common mode 22 mV at ff_hot; at 0.5 um it is 11 mV.

  ``benches/char/ota_cm_settle.sp`` powers up bias_gen and one amplifier in a switched-capacitor loop with no source holding any node, and steps the differential output by 0.2 V in every frame:

  .. list-table::
     :header-rows: 1

     * - corner
       - common mode off VCMO in frame 1 (mV)
       - within 1 mV of final from frame
       - final offset from VCMO (mV)
     * - ss_cold
       - 423
       - 9
       - 1.9
     * - tt
       - 426
       - 9
       - -5.4
     * - ff_hot
       - 421
       - 10
       - -11.3
