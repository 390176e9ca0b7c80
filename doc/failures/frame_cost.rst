Whole-circuit frame cost over its budget
========================================

Symptom
  A whole-circuit frame must cost at most 6 s of CPU on one idle core at every corner, so that the 348-frame conversion run takes 35 minutes. The first cut cost 43.5 s a frame at tt on an idle core here: 59,556 Newton iterations and 14,470 accepted time points over 10.5 frames, 6.7 ms an iteration. That run is the ``conv_p16`` deck of commit 44a0a3e as signoff wrote it, with its run cut to 10.5 us.

Cause
  Every PSP transistor is evaluated at every Newton iteration, switching or not, so the cost of a frame is the iterations of a frame times the transistor count. Three things set the iterations:

  - Any XSPICE device lowers trtol to 1 for the whole circuit.
  - The 2 ns step cap set most time points between the clock edges.
  - Each clock edge, rising or falling, costs about 40 time points and five iterations a point. A histogram of the time points of three frames (the same deck with a 10 ns cap) put 49 points in the 10 ns after each rising clock edge and 39 after each falling edge, against about 20 in the rest of a slot. ``clkgen`` alone, on its own bench, needs 2,387 iterations a frame, as many as the whole circuit, while the rest of the circuit with ideal slot phases needs 1,356 (the ``sign`` deck at tt with ``clkgen`` replaced by pulse sources, int1's steps within 0.04 mV of the real run).

Fix
  Three attempts so far, each timed on ten frames from power-up:

  1. Simulator settings: ``set xtrtol=7`` restores trtol (36,910 iterations, 1.6 times fewer), KLU (3% fewer at tt, 1.5 times less CPU at ss_cold), and a 10 ns step cap (26,227 iterations, 190 s: 18 s a frame). A 30 ns cap with breakpoints every 2 ns through the power-up ramp saves another 8% and leaves int1's steps within 0.01 mV in the ``sign`` deck. KLU with steps over 2 ns on the power-up ramp stopped on a time step too small at ss_cold, hence the breakpoints. trtol 20 moved int1's steps by up to 1 mV, and trtol 50 and reltol 3e-3 stopped on a time step too small, so neither is used.
  2. Circuit mends and transistor cuts: ``sc_int`` split into a core and its input branches (no fixed-sign network in int2, no enable devices in int1), the dead VREF1 NMOS of ``sense_drive`` removed, 626 transistors in all. ``frames10`` then read 24.9, 23.1 and 24.5 s a frame at tt, ss_cold and ff_hot with 2,476, 2,267 and 2,374 iterations a frame, on a machine loaded with six other runs, which inflates CPU time per iteration about 1.7 times over an idle core.
  3. A ``clkgen`` with dynamic flip-flops in place of the kit's three reset flip-flops: 128 transistors instead of 184. On the ``clkgen`` block bench at tt with a 5 ns cap it cost 3.7 to 3.9 s a frame against 5.3 to 5.9 s, but it took 4.7% more Newton iterations, and with no step cap it miscounted at ss_cold and ff_hot. It would remove about 9% of the whole circuit's transistors and none of its iterations, so it was not taken.

  The budget is not met. The offset bench, the only whole-circuit bench with samples that finishes in CI, read 48 s a frame and 2,391 iterations a frame at tt in a CI rehearsal on a machine running 13 processes on 8 cores. The cut that is left is the number of events at each clock edge: with ideal slot phases the rest of the circuit needs half the iterations.

  Since then, the charge tolerance of the whole-circuit decks went from 1 fC to 0.1 fC so that runs finish (``step_across_logic.rst``). It costs about 24% more Newton iterations a frame: 3,322 against 2,676 in the ``sign`` deck at tt, 720 time points a frame against 588. One lead for the next attempt: ngspice starts the step after each breakpoint at a tenth of the distance to the next one, so the 0.25 ns breakpoints through each rising clock edge cost about four points each. A small deck with breakpoints every 0.25 ns over 6 ns of each edge took 224 points in two such windows.

  The seconds a frame that the benches print come from ngspice's "Total analysis time", and on this machine that follows wall time rather than CPU: the conv_zero run at tt (commit aa0f0dd) reported 11,416 s while ``ps`` counted about 7,800 s of CPU for the process, on a machine shared with up to 18 runs. Only the Newton iterations and time points a frame compare across loads. Its full run cost 2,702 iterations and 718 points a frame.
