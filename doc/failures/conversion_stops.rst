Conversion runs stopped a few ns after a clock edge
===================================================

Symptom
  With the release of RST_N moved off the falling clock edge, the three 348-frame conversion runs at tt (commit 7f5d3f0) stopped on a time step too small at 52.1 us (conv_m16), 58.7 us (conv_zero) and 66.5 us (conv_p16). Every stop was 2.9 to 3.1 ns after a rising clock edge, at the start of slot A, B or D. The conv_m16 deck stopped at exactly the same time with 40 Newton iterations allowed a point in place of 10, and at 65.07 us with Gear integration; conv_p16 with Gear and 40 iterations stopped at 88.3 us, again 3.0 ns after an edge.

Cause
  Not settled. A rerun of the 52.1 us stop that saved every node showed the step doubling to 403 ps on the slow ramp of clkgen's gap delay, and t2 (a minimum inverter on that ramp) going from 0.01 V to 0.43 V inside that one step. The next step never converged and was cut down to 4e-20 s. The node that ngspice names (stp) is only the first node of the deck. Two changes aimed at that step made things worse:

  - A graded gap delay (the ramp driving a long-channel stage with its own 20 fF before a minimum gate, and 210 fF on the ramp) gave 6.6 ns between slots, but the same stop then came 8 to 14 ns after clock edges, where the later stage switched: a ten-frame run at tt stopped at 6.48 us, the three conversion runs at tt at 15.9, 23.8 and 31.9 us, and six of eight offset samples at ss_cold within 17 us.
  - A charge tolerance of 0.1 fC in place of 1 fC let that ten-frame run finish, at 24% more Newton iterations a frame, but did not stop the conversion runs above from failing.

Fix (partial)
  Device currents in the whole-circuit decks converge to 0.1 nA instead of 1 pA (``benches/fixture.inc``). Two conversion runs at tt with that change alone, on clkgen's first gap delay, ran for 85 minutes of CPU, well past every earlier stop, before they were stopped to free the machine. It did not hold: at commit a8f6052, conv_p16 stopped at 84.1 us, conv_zero at 114.4 us and conv_m16 at 266.0 us (84 frames into conversion, after a search that ended on code 16), the forced-logic run ``conv_forced`` at 37.5 us, and in the CI rehearsal of 1c5648e one of 24 offset samples (ff_hot, sample 8) at 1.10 us. Every one of these was again 3 ns after a rising clock edge.

  The long runs (conversion, calibration, ``conv_forced``, ``frames10``) now also take breakpoints every 0.25 ns from 2 to 5 ns after each rising clock edge (``benches/edges.inc``), so that no step can cross t2's swing. In the ``sign`` deck at tt they moved int1's steps by less than 0.005 mV (71.723 and 71.743 mV against 71.726 and 71.738 mV) and cost 17% more Newton iterations a frame (2,909 against 2,479). With them, the forced-logic run ``conv_forced`` (170 frames, commit 7a6ec99) finished at all three corners: at tt and ff_hot its density at -16 g was within 0.0051 and 0.0046 of the prediction, and at ss_cold the measurement refused the record for a comparator output at mid-rail in one frame. No run with the search has been made with them yet.

  From commit b218208 the offset bench takes the same breakpoints, because its stopped ff_hot sample stopped 3 ns after a rising clock edge too.

Why one bad step ends the run
  The ff_hot sample that stopped at 1.10 us was rerun from its own deck with the clkgen nodes saved. The last step that ngspice accepted was 0.47 ns long, and across it t2 went from 0.04 to 0.75 V, t3 from 1.32 to 0.42 V, en from 0 to 0.83 V and PD from 0 to 0.46 V. Every later attempt failed, down to a step of 4e-20 s. In ngspice 45, a Newton solve that fails leaves its last iterate in the solution vector, and the step is retried from there at an eighth of the length. The built-in transistor models start each retry from voltages predicted from the accepted history, but the OSDI devices (PSP and the kit's resistors) evaluate at the stored iterate. So one solve that runs away is never recovered: each retry starts from the same voltages. ngspice also raises the iteration limit of a time point to at least 100, so ``itl4`` below that does nothing. With ``itl4 = 1000`` an offset run at ff_hot stopped at the same place.

  A longer slot gap makes this worse, because the slow ramp of the gap delay lets the step grow before t2 switches. With the gap-delay NMOS at 0.15/3 um (8.1 to 11.1 ns of gap on a block bench over the three corners) and wire-load capacitors in clkgen, six of seven offset samples at ff_hot stopped 6 to 8 ns after a clock edge, and the three conversion runs at tt stopped at 10.4, 24.8 and 31.9 us. With ``itl4 = 1000`` five of six such samples still stopped. The gap delay went back to 0.5/2 um; the wire-load capacitors were kept, as estimates of the clkgen wiring.

  With the first gap delay back, the wire loads in clkgen and the drawn converter stage, runs also stopped after falling clock edges: conv_p16 at ss_cold (commit aa0f0dd) at 54.45 us, 2.6 ns after a falling edge, and offset sample 5 at ss_cold in the CI rehearsal of 605b3d3 at 18.32 us, 8.6 ns after one. Where in the gap delay these two stopped was not looked at. The breakpoints of ``edges.inc`` follow rising edges only, and the same breakpoints after falling edges, where t1 rises through the gap delay's PMOS and t2 falls, are the next thing to try. They were not tried yet.

  The stage benches met the same thing on the drawn stage in the CI rehearsal of 605b3d3: ``stage_step`` at ff_hot, -40 C and two ``stage_psr`` samples at ff_hot stopped 0.7 ns after a falling clock edge, and one ``stage_psr`` sample at ss_cold on the power-up ramp. With breakpoints every 0.25 ns through the first 2 ns of both clock edges, and every 2 ns through the power-up ramp in ``stage_psr``, all 9 ``stage_step`` runs (commit ac705a0) and all 24 ``stage_psr`` runs (commit 37a71ab) finished, each ``signoff sim`` at three corners.

  From commit 823d9d6 the long runs take breakpoints through the first 2 ns of falling clock edges too (``frames10`` at tt: 2,979 Newton iterations a frame against 2,787 without them; 3,388 with 2 to 5 ns after falling edges as well). The conversion and calibration runs of that commit are in README.

  The slot gap is now made by a chain of six long-channel inverters, each on its own 37 fF, so that no slow ramp drives a fast gate (``slot_gap.rst``), and ``edges.inc`` is gone: every whole-circuit bench takes only the rising-edge breakpoints of ``fixture.inc``. Four offset samples at ff_hot finished that way, one of them with a single wrong step; with breakpoints every 0.25 ns from 2 to 10 ns after rising edges and through 2 ns after falling edges all four finished without it, at 45% more iterations a frame (``slot_gap.rst``).

Long runs of commits 823d9d6 and a7b8e4d
  At commit 823d9d6 (first gap delay, breakpoints through 2 to 5 ns after rising edges and the first 2 ns of falling edges), conv_p16 at ss_cold stopped at 65.80 us, 5.3 ns after a rising edge, just past the breakpoints, and the second calibration sample at ss_cold at 21.25 us, 7.4 ns after a falling edge. At commit a7b8e4d (the gap delay of six long-channel stages, only the fixture's breakpoints), conv_p16 at ss_cold stopped at 35.29 us, 10.3 ns after a rising edge, and the first calibration sample at ss_cold at 43.59 us, 10.8 ns after one. At ss_cold that is where the gap ends (9.4 ns at half supply, from about 0.5 ns after the edge) and every slot's switches close at once, so with the slow ramp gone, the slot's start is the step that fails. Breakpoints through the end of the gap at every corner would have to reach from about 5 to 11 ns after each rising edge, at about 45% more iterations a frame, which the offset samples above measured; not tried on a long run, whose cost would then pass three hours.

  At tt the same circuit (commit cdb073c) stopped in the same place: conv_p16 at 40.41 us, 7.73 ns after a rising edge, and the first calibration sample at 33.58 us, 7.86 ns after one, where the tt gap of 6.9 ns ends. The first calibration sample at ff_hot stopped at 0.733 us, 0.70 ns after a falling clock edge, while the integrators were held in reset; the falling-edge breakpoints that ``edges.inc`` gave the long runs until commit a7b8e4d would have covered that step.

  Since commit 2fdb2f0 the long runs take ``benches/slot_edges.inc``: breakpoints every 0.25 ns from 5 to 11.75 ns after each rising edge, through the slot start at every corner, and through the first 2 ns of each falling edge. On the same circuit (the runs started from commit 8badd61 with that file added), conv_p16 at ss_cold ran 79 minutes of CPU, well past the 35.29 us stop, before it was stopped by hand to free the machine for CI. The first calibration sample at ff_hot ran past its stop at 0.733 us but stopped at 83.38 us, 7.18 ns after a rising edge, inside the breakpoints' window. The second calibration sample at tt without the file stopped at 112.68 us, 9.10 ns after a rising edge. So the breakpoints move the stops later but do not remove them. With them, conv_p16 at tt (same commit) finished all 366 frames and met its row (density error +0.0068), at 3,832 Newton iterations a frame, and the first calibration sample at ss_cold finished all 251 frames (README, full runs).
