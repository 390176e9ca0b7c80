Whole-circuit runs stopped a few ns after a clock edge
======================================================

Symptom
  With the release of RST_N moved off the falling clock edge, the three 348-frame conversion runs at tt (commit 7f5d3f0) stopped on a time step too small at 52.1 us (conv_m16), 58.7 us (conv_zero) and 66.5 us (conv_p16). Every stop was 2.9 to 3.1 ns after a rising clock edge, at the start of slot A, B or D. The same conv_m16 deck stopped at exactly the same time with 40 Newton iterations a point in place of 10, and at 65.07 us with Gear integration; conv_p16 with Gear stopped at 88.3 us, again 3.0 ns after an edge.

Cause
  The step control let one step cross a logic node's whole swing. A rerun of the 52.1 us stop that saved every node showed the step doubling to 403 ps on the slow ramp of clkgen's gap delay, and t2 (a minimum inverter on that ramp) going from 0.01 V to 0.43 V inside that one step. The next step never converged and was cut down to 4e-20 s. With the gap delay graded (see below), a ten-frame run stopped the same way at 8.6 ns after an edge: one 1.95 ns step took PH1 from 0 to 0.75 V and the stator drivers' gates through their whole swing. A logic node holds a few fC, and the charge tolerance of the step control was 1 fC, times trtol 7, so a step that skipped a whole transition passed.

Fix
  The whole-circuit decks set chgtol to 0.1 fC (``benches/fixture.inc``), and device currents converge to 0.1 nA. The ten-frame run that had stopped then finished, at 3,161 Newton iterations a frame against about 2,700, and int1's steps in the ``sign`` bench at tt moved by less than 0.001 mV (71.729 and 71.736 mV). ``stage_psr`` uses the same charge tolerance.

  clkgen's gap delay was graded at the same time: the slow ramp drives a long-channel stage with its own 20 fF load before a minimum gate, and the ramp's capacitor grew from 80 to 210 fF. That also brings the non-overlap between slots from about 2 ns to 6.6 ns at tt with the core's own loads (``sign.slot_gap_ns``).
