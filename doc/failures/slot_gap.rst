Slot gap short of 5 ns
======================

Symptom
  The non-overlap between consecutive slots at half supply, with the core's own loads (``sign``, project row ``slot_gap``: at least 5 ns), read 2.06 ns at tt, 2.60 ns at ss_cold and 1.75 ns at ff_hot. clkgen's gap delay was one inverter on a long-channel NMOS (0.5/2 um) charging 80 fF, followed by two minimum inverters (t1, t2, t3).

Cause
  The gap is the delay from the buffered clock to t3, so a longer gap needs a slower t1. Every slower t1 tried made whole-circuit runs stop on a time step too small, because the minimum inverter t2 on t1's slow ramp switches in a fraction of a nanosecond: the step grows on the ramp, one step crosses t2's whole swing, and the Newton solve after it fails (``conversion_stops.rst``).

Attempts
  1. A graded gap delay (the ramp driving a long-channel stage with its own 20 fF before a minimum gate, 210 fF on the ramp) gave 6.6 ns at tt. A ten-frame run at tt stopped at 6.48 us, the three conversion runs at tt at 15.9, 23.8 and 31.9 us, and six of eight offset samples at ss_cold within 17 us. Not kept (commit c214297, reverted in a8f6052).
  2. The gap-delay NMOS at 0.15/3 um gave 8.1 to 11.1 ns on a block bench. Six of seven offset samples at ff_hot stopped 6 to 8 ns after a clock edge, and the three conversion runs at tt stopped at 10.4, 24.8 and 31.9 us. Not kept (commit 462109c, reverted in f5c0cce).
  3. Six long-channel inverters (0.3/0.6 um NMOS, 0.6/0.6 um PMOS), each loaded by its own 37 fF MIM capacitor, then a minimum inverter to t3. Every node of the chain ramps in about 1 ns, so no slow ramp drives a fast gate. On a block deck the chain's delay is 5.9, 6.8 and 8.3 ns at ff 85 C 1.32 V, tt and ss -40 C 1.08 V. Kept.

Fix
  Attempt 3. ``sign`` on this clkgen read 6.869 ns at tt, 9.389 ns at ss_cold and 5.263 ns at ff_hot (``signoff sim``), with int1's steps unchanged to 0.03 mV (71.50 / 71.55 mV at tt, 67.20 / 67.26 mV at ss_cold, 76.38 / 76.50 mV at ff_hot). The chain costs Newton iterations: ``sign`` took 3,115, 3,172 and 2,787 a frame at tt, ss_cold and ff_hot, against 2,561, 2,560 and 2,345 on the first gap delay (CI rehearsal of 605b3d3).

  Four offset samples at ff_hot ran twice on it. With breakpoints every 0.25 ns from 2 to 10 ns after each rising edge and through the first 2 ns of each falling edge, all four finished and read 0.020 to 0.036 of the trim half-range, at 3,757 to 3,794 Newton iterations and 1,164 to 1,169 time points a frame. With only the rising-edge breakpoints of ``fixture.inc``, all four finished at 2,548 to 2,641 iterations and 570 to 577 points a frame (the CI rehearsal of 605b3d3 read 2,606 to 2,672 on the first gap delay with its breakpoints). Samples 1, 2 and 4 read the same ramps as with the breakpoints to 0.1 mV. Sample 3 did not: at 18.19 us, at the start of slot D, int1 stepped by -3.8 mV where the run with breakpoints stepped by +25.1 mV, so its code-31 ramp read 0.0144 V a frame against 0.0217 V and its figure 0.225 against 0.024. The row (at most 0.8) is met either way. The same kind of single wrong step is the likeliest reading of ss_cold sample 2 in the CI rehearsal of 605b3d3 (0.332, its code-0 ramp half as steep as the others'), but that run was not repeated.

  No whole-circuit bench takes breakpoints beyond the first 2 ns of each rising clock edge (``fixture.inc``) any more: the stops they were added for came from the first gap delay's slow ramp, and with them a conversion run would take about 45% longer. Their figures can hold a single wrong step like sample 3's, and README says so beside them.

  The conversion and calibration runs outside CI of commit 823d9d6 were made on the first gap delay and were not repeated on this one.
