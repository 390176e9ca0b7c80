Design review
=============

The plan was broken by concrete cases before any design work. The table keeps each finding, its failing case, its severity, the fix taken into the design and the test or run that covers it. "Open" in the last column means the covering run exists but its row is still listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A keep-or-clear search stops on the last code of the kept sign, so the residual can reach a whole step (0.37 g). An offset of -0.15 g ends at code 15 with -0.33 g.
     - A 2.7 fF rounding unit (``ROUND`` in ``trim_dac``) is driven like STN during the search, which shifts every test by half a step, and is parked at done. The residual is within one unit (0.18 g).
     - ``benches/cal_ctrl_tb.sv`` sweeps offsets over the whole trim range in 1/64 steps, each threshold within 1e-6, and checks the residual against one unit; the ``cal`` bench (two mismatch samples at every corner, open).
   * - R2
     - serious
     - Demodulating C1 with the chop state of the integrating frame inverts the sense term, so the loop settles at D = -0.448 at +16 g.
     - CHOP steps at the start of slot C, and C1 is demodulated in slot B of the next frame with CHOPN, which is the chop state of the frame that was sensed.
     - ``conv_p16`` and ``conv_m16`` (sign of the density, open).
   * - R3
     - serious
     - DAC stage offset, trim residual and int1 leak overspend the ±0.02 conversion budget.
     - Dummy mass switch on the replica input of ``charge_amp``; rounding unit (R1); the error is budgeted as a sum.
     - Conversion rows (open); ``conv_p16.model_error`` (the model is not built yet, pending).
   * - R4
     - serious
     - With C2 stopped in calibration, int1's offset charge through C2 is trimmed in one mode and present in the other.
     - C2 keeps switching in calibration; its sign comes from a multiplexer that selects the bit when ``FBEN`` is high and CHOP otherwise, so the DAC stage offset alternates and cancels. ``FBEN`` parks only the feedback excitation and int2's DAC term.
     - ``conv_zero`` and the ``cal`` bench (open).
   * - R5
     - serious
     - Pairing the bits of frames 33 to 160 with int1's change over the same frames is one frame off; with unequal end bits the error is ±2/128.
     - The correction uses int1 after the slot B updates of frames 33 and 161.
     - ``tests/test_density.py``: a second-order loop record with unequal end bits, where the slipped pairing fails the tolerance and the right one passes.
   * - R6
     - minor
     - With C4 = 200 fF and int2 sampling int1 after its update, the NTF is not (1 - z^-1)^2.
     - C4 = 100 fF.
     - ``conv_p16`` prints the transistor integrator swings; the model's swings come with the model (pending).
   * - R7
     - minor
     - int1 clips after about 7 frames of the +16 g ramp, so a 32-frame slope reads 4.7 times low.
     - +16 g slope over frames 2 to 5 after the reset, residual over 32 frames, offset-bench slopes over 8 frames; every window even.
     - ``tests/test_slope.py`` (clipped ramp, alternating offset, odd windows refused); ``cal`` and ``offset`` benches.
   * - R8
     - minor
     - A power-on reset could run the MSB test on unsettled bias.
     - 21 frames of integrator reset after the 2-frame synchroniser, one-frame resets later: 187 frames in all.
     - ``benches/cal_ctrl_tb.sv`` checks the frame count of every step; ``cal_cycles`` (open).
   * - R9
     - minor
     - The thermal budget left out the reset noise and assumed a noise factor of 2.
     - Budget restated: about 78 dB at 85 C with flicker and Brownian noise.
     - The ``sndr`` row needs the model and its .noise runs (pending).
   * - R10
     - minor
     - Only the longest run had a CPU budget, and 2 s a frame had no measured basis.
     - The 10-frame whole-circuit run at ss_cold was timed first and is recorded in the README.
     - README, "Simulation cost". The measured cost is far above 2 s a frame; see ``doc/failures.rst``.

Second round
------------

The first cut was read as netlists and its whole-circuit runs were timed. The plan then changed in the places below.

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R11
     - serious
     - A slot counter moved into the co-simulated logic would set every non-overlap by ideal bridge delays, and at the fast corner the 5 ns gap closes after about 3.5 ns.
     - The slot timing stays in ``clkgen`` as transistors.
     - The whole-circuit benches at every corner (``frames10``, ``sign``, the conversion and ``cal`` benches); ``frame_edges`` in ``meas/frames.py`` refuses a record whose FRAME edges are not one frame apart.
   * - R12
     - serious
     - A comparator clear tied to int_rst leaves the first decision after a reset on a shorted int2, and a clear that rises before the read erases the search's decision.
     - ``cal_ctrl`` drives ``cmp_clr`` from the edge on which int_rst rises, after comp has been read on that edge, until one frame after int_rst falls. ``strongarm`` holds precharge and clears its bit while CLR is high, so the first decision after a reset is made on int2 after its first update.
     - ``benches/cal_ctrl_tb.sv``: the comparator model reads 0 while the clear is high, so a read inside the clear keeps every bit and fails the residual check; the clear is checked against int_rst at every edge of every search and TMODE change. ``cosim`` checks the bridge order.
   * - R13
     - serious
     - Conversion benches with a loaded mid code and no search do not measure the rows, which read "after calibration".
     - The conversion benches run the real sequence, 348 frames with the search.
     - ``conv_p16``, ``conv_zero``, ``conv_m16``.
   * - R14
     - serious
     - The CPU budget did not close with the measured levers.
     - Budget restated from measurements: 6 s a frame at every corner, printed by each whole-circuit bench.
     - ``cpu_s_per_frame`` and ``newton_per_frame`` from every whole-circuit bench (``meas/cost.py``); README's cost table.
   * - R15
     - minor
     - 0.1 V of overdrive on a 0.5 um transmission gate at 0.54 V is not there once the body effect is counted.
     - Mid-rail switches are sized from their on-resistance at ss_cold with body effect, and each is listed with its resistance and time constant beside the device.
     - ``stage_step`` at ss_cold; ``doc/failures/mid_rail_switches.rst``.
