Conversion runs stopped a few ns after a clock edge
===================================================

Symptom
  With the release of RST_N moved off the falling clock edge, the three 348-frame conversion runs at tt (commit 7f5d3f0) stopped on a time step too small at 52.1 us (conv_m16), 58.7 us (conv_zero) and 66.5 us (conv_p16). Every stop was 2.9 to 3.1 ns after a rising clock edge, at the start of slot A, B or D. The conv_m16 deck stopped at exactly the same time with 40 Newton iterations allowed a point in place of 10, and at 65.07 us with Gear integration; conv_p16 with Gear and 40 iterations stopped at 88.3 us, again 3.0 ns after an edge.

Cause
  Not settled. A rerun of the 52.1 us stop that saved every node showed the step doubling to 403 ps on the slow ramp of clkgen's gap delay, and t2 (a minimum inverter on that ramp) going from 0.01 V to 0.43 V inside that one step. The next step never converged and was cut down to 4e-20 s. The node that ngspice names (stp) is only the first node of the deck. Two changes aimed at that step made things worse:

  - A graded gap delay (the ramp driving a long-channel stage with its own 20 fF before a minimum gate, and 210 fF on the ramp) gave 6.6 ns between slots, but the same stop then came 8 to 14 ns after clock edges, where the later stage switched: a ten-frame run at tt stopped at 6.48 us, the three conversion runs at tt at 15.9, 23.8 and 31.9 us, and six of eight offset samples at ss_cold within 17 us.
  - A charge tolerance of 0.1 fC in place of 1 fC let that ten-frame run finish, at 24% more Newton iterations a frame, but did not stop the conversion runs above from failing.

Fix (partial)
  The whole-circuit decks let device currents converge to 0.1 nA instead of 1 pA (``benches/fixture.inc``), with clkgen's first gap delay. With that one change, two conversion runs at tt (trapezoidal and Gear integration) ran for 85 minutes of CPU, well past every earlier stop, before they were stopped to free the machine for the runs of the committed deck. Whether a whole conversion run finishes is shown by ``make sim`` and recorded in README.
