CMFB switches open at ss_cold
=============================

Symptom
  The first-cut CMFB switches (0.5/0.13 um NMOS) were 0.86 MOhm at VCMO at ss_cold and open on an output above about 0.6 V, so in the sensing phase the CMFB averaged one output instead of the common mode.

Cause
  At ss_cold, 1.08 V and -40 C the minimum-length NMOS threshold is 0.55 V before body effect, so a gate at VDD leaves no overdrive at mid-rail.

Fix
  - VCMO side: NMOS at L = 0.5 um (threshold 0.37 V), 15 kOhm at 0.54 V.
  - Output side: the same NMOS in parallel with a 2/0.13 um PMOS driven by PH1, which is low through all of PH2. The pair is at most 19 kOhm over 0.30 to 0.78 V (at 0.6 V). The PMOS also conducts in the non-overlap gaps, when the VCMO and cmc sides are open, so it moves no charge, and it turns off before the VCMO switch turns on.
  - vbn and cmc side: both sampling capacitors share their right plate, which sees the same level on both sides, so two switches replace four.

  ``benches/char/ota_cm_settle.sp`` powers up bias_gen and one amplifier in a switched-capacitor loop with no source holding any node. At ss_cold the output common mode is within 1 mV of its final value from frame 9 (0.42 V off in frame 1) and ends 0.01 mV from VCMO.
