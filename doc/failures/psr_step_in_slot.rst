Supply step inside the sense slot
=================================

Symptom
  ``stage_psr`` raised VDD only 6 ns before slot B opened, while the converter stage was still reset, and read the output at the end of slot B. A supply step is not synchronous with the clock, so we added a step 100 ns into slot B that falls again in the middle of the next frame's slot D, read where C1 lets go of the output (0.5 ns before PH2E falls at the end of slot D). On the extracted stage with no mismatch (``signoff sim signoff/readout.toml stage_psr --corner C --samples 0`` on commit 81e2d38 with that case added, VDD then fed through 1 Ohm with 10 pF) it moved the output by +271.9 uV at ff_hot, -235.5 uV at ss_cold and -54.3 uV at tt, against 200 uV.

Cause
  A common-mode change of the summing nodes while MASS is joined leaves a differential charge of (Cn - Cp) times that change on Cf. The MASS side is mostly the sensor and its pad, off chip. The replica is 2.7 pF of MIM, which is about 0.27 pF short at cap bcs and 0.27 pF long at cap wcs, hence the opposite signs at ff_hot and ss_cold.

  At ff_hot the output common mode rose 3.3 mV within 16 ns of the step and stayed there, and MASS rose 1.3 mV. Two things lifted it:

  - The bias current from ``bias_gen`` rises 0.37% at once and settles at +0.13% (``bias_gen`` alone with diode loads). The PMOS sources of ``ota_fc`` follow it, but all of the NMOS sink current hung on the held CMFB node. Cc reaches only about 9% of that node's 320 um2 of gate, so the output common mode had to move about ten times the gate change that the sinks needed.
  - The input pair's well was on VDD, so body effect lifted the tail by 3.9 mV, and the pair's gate capacitance carried that onto both summing nodes.

  Diagnostic runs of the same deck at ff_hot, no mismatch, with ngspice alone on copies of its netlist, read at the end of the step's slot D:

  .. list-table::
     :header-rows: 1

     * - Change
       - Output moved (uV)
     * - none
       - 271.9
     * - ``bias_gen`` on a supply without the step
       - 124
     * - pair well on the tail
       - 182
     * - pair well on the tail, the stage's IB from a ``bias_gen`` without the step
       - 14
     * - pair well on the tail, VCMO and VCMI from a ``bias_gen`` without the step
       - 189
     * - sinks three quarters on vbn, one quarter on the CMFB node
       - 104
     * - sinks split as above and pair well on the tail (kept)
       - 14
     * - sinks seven eighths on vbn, pair well on the tail
       - -35
     * - kept fix with 1 pF from the PMOS cascode gate to VDD, step before slot B
       - -109, against -122 without it (not kept)

Fix
  - The input pair of ``ota_fc`` sits in a well tied to its tail. The row already had its own n-tap ring, which now holds the tail, and its dummies are tied to the tail.
  - Three of each sink's four units are mirrored from vbn and follow the bias current as the PMOS sources do; the CMFB sets the fourth. The CMFB node carries a quarter of the gate it had, so Cc reaches about 30% of it.
  - ``stage_psr`` runs both steps, each against the same run without one. The step inside the slot is the project row ``supply_rejection_in_slot`` at every corner with eight samples.
  - VDD is driven by the source itself. With 1 Ohm and 10 pF between them, ss_cold sample 2 stopped on a time step too small at 2.45 us in the run without a step, and driven directly the same deck ran through.

  After the fix the stage's output common mode still jumps about 2 mV within 1 ns of a step, but the CMFB removes it within about 30 ns. A step just before the reset ends is therefore now the harder case: the summing nodes are released with the jump on them and lose it in slot B. The step 6 ns before slot B read -122.8 uV at ff_hot with no mismatch, against -77.2 uV before the fix.

  In the CI rehearsal of commit ef31168 (eight samples a corner) the step inside slot B read -69.9 to -30.6 uV at tt, -117.5 to 63.2 uV at ss_cold and -103.8 to -19.8 uV at ff_hot (``supply_rejection_in_slot``), and the step before slot B -17.7 to 42.8 uV, -71.3 to 149.9 uV and -143.8 to -113.6 uV (``supply_rejection``). In the step's own frame the output moved -38.4 to -26.1 uV at tt, -71.3 to -52.9 uV at ss_cold and -17.1 to 3.0 uV at ff_hot. The rest is the return step in the next frame's slot D, while MASS is apart: -69.9 to -22.8 uV, -117.5 to 63.2 uV and -103.8 to -19.8 uV.

  A step 5 ns before slot B ends, just before MASS is let go, is not in the bench. Run once as a diagnostic on copies of that rehearsal's ``stage_psr`` decks, with ngspice alone and read at the end of slot D, it moved the output by -133.1 to -128.1 uV over the eight ss_cold samples. At ff_hot with no mismatch, on the deck of the working tree that still fed VDD through 1 Ohm with 10 pF, it read -31.9 uV (-132.5 uV at ss_cold).
