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
     - README, "Simulation cost". The measured cost is far above the budget; see ``doc/failures/frame_cost.rst``.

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
     - The whole-circuit benches at every corner (``frames10``, ``sign``, the conversion and ``cal`` benches); ``frame_edges`` in ``meas/frames.py`` refuses a record whose FRAME edges are not one frame apart. ``sign`` prints the shortest non-overlap with the core's own loads (project row ``slot_gap``, at least 5 ns: 5.3 to 9.4 ns over the corners since the gap delay became a chain of six long-channel inverters, ``doc/failures/slot_gap.rst``).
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

Netlist review of the first cut
-------------------------------

These faults were in the circuit rather than in the plan. Each was fixed at its cause, and the figure that shows it is printed by a bench.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Failing case
     - Fix
     - Covered by
   * - readout_core
     - The kit buffers were written as ``xbt4 trim4 TRIM4 ...``; SPICE names are case-insensitive, so each buffer drove its own input and the analog blocks saw the bridges' ideal ramps.
     - Every buffered net carries the suffix ``_b``.
     - ``sign`` and the whole-circuit benches run through the buffers; ``cosim`` checks the bridge order through the kit buffers.
   * - ota_fc
     - Every current source in triode (about 38 dB of open-loop gain), because a quarter-width diode in weak inversion adds only about 40 mV.
     - Replica-biased PMOS cascodes, gain-boosted NMOS cascodes, I x R headroom that tracks Vdsat over the corners (``doc/failures/ota_sources_triode.rst``).
     - ``stage_gain`` (``stage_ac.gain_db``, at least 60 dB) and ``int1_gain`` (``loops.int1_gain_db``, at least 70 dB), project rows at every corner.
   * - charge_amp, sc_int
     - Output reset shorts of 0.13 um at mid-rail are about 120 kOhm at ss_cold, so the reset leaves 6.6 times the input offset at the output; this was the supply-rejection failure.
     - 4u/8u shorts at L = 0.5 um (``doc/failures/mid_rail_switches.rst``).
     - ``stage_psr`` prints the reset residual (``residual_mv``) beside the shift; ``supply_rejection`` row.
   * - ota_fc
     - CMFB switches of 0.5u/0.13u were 0.86 MOhm at VCMO at ss_cold and open on the high output, so the CMFB regulated one output.
     - Long-channel NMOS on the VCMO side, NMOS and PMOS pair on the output side (``doc/failures/cmfb_switches.rst``).
     - ``benches/char/ota_cm_settle.sp`` (common mode from power-up with no auxiliary source); ``cm_pm`` row.
   * - cal_pair
     - Its switch leaked 3.8 nA from MASS at ff_hot, 85 C, with the plate parked at VSS.
     - The common plate parks at VCMI; the switch is 4u/0.3u.
     - ``stage_settling`` at ff_hot, 85 C.
   * - sc_int
     - Sampling switches of 0.13 um were 66 to 120 kOhm at 0.5 V at ss_cold.
     - L = 0.5 um, about 12 to 17 kOhm.
     - ``sign`` at ss_cold; the conversion benches.
   * - bias_gen
     - A 23.7 uA tail at ss_cold instead of 40 (gm 0.27 mS against 0.35 mS).
     - Five output units, cascode drains at 0.25 V (``doc/failures/bias_low_ss_cold.rst``).
     - ``startup`` prints every bias current at each corner.
   * - stage benches
     - Behavioural sources held each CMFB node, and the operating-point check passed a 150 mV common-mode error.
     - Transient benches start from power-up with nothing attached; ``stage_ac`` holds each node through 1 TH at a level read from its own transient, and refuses an operating point more than 30 mV off it.
     - ``stage_ac``, ``stage_step``, ``stage_psr``.
   * - meas/step.py
     - The final value was read at the slot's falling edge, after the end-of-slot switching had moved the output.
     - It reads 2 ns before the edge.
     - ``tests/test_post.py``: a record with an end-of-slot kick that the old reading fails.
   * - loop sign
     - The sign of the loop (R2) had no check that finished.
     - A short forced-logic bench, ``sign``.
     - ``loop_sign_chop_low`` and ``loop_sign_chop_high``, project rows at every corner.
   * - sense_drive
     - The NMOS half of each VREF1 switch carried nothing at ss_cold.
     - Removed; the PMOS alone is 3 kOhm on the stator.
     - ``sign`` and the conversion benches.
   * - clkgen
     - At ff_hot, with the step control of the whole-circuit benches (30 ns cap, no breakpoint near a clock edge), the slot counter's flip-flops took each other's new outputs and the slot sequence skipped (seen in ``sign``, FRAME edges 732 ns apart).
     - The bench fixture puts breakpoints every 0.25 ns through the first 2 ns of each rising clock edge; with them, or with a 2 ns step cap, the sequence is right at ff_hot.
     - ``frame_edges`` in ``meas/frames.py`` refuses any record whose FRAME edges are not one frame apart.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 9 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - P1
     - serious
     - The phase-margin bench loaded the converter with the sensor, pads and C1 together, a state that never occurs. While holding, C1 is joined and MASS is apart (beta 0.67, CL about 0.73 pF), and the loop is about 4.5 times faster.
     - ``stage_ac`` measures both real switch states, amplifying (MASS joined, C1 apart) and holding (MASS and the replica apart, C1 joined), and reports the lower phase margin.
     - ``stage_pm``; ``stage_ac`` prints ``pm_amp_deg`` and ``pm_hold_deg``.

Drawn converter stage and crossings
-----------------------------------

These came up once the converter stage was drawn and the crossings were run.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Failing case
     - Fix
     - Covered by
   * - charge_amp layout
     - Magic's netlist keeps every finger as its own transistor (195 MOS devices against 36), and ``stage_ac`` took 2.2 times the CPU of the schematic.
     - ``layout/merge_fingers.py`` merges the parallel fingers and MIM units for the readout's benches (``doc/failures/extracted_fingers.rst``).
     - ``tests/test_merge_fingers.py``; ``stage_ac`` at tt read within 0.6 deg of Magic's netlist.
   * - stage_ac
     - At -40 C the output common mode moves by up to 3.5 V for 1 mV on the held CMFB node. On the drawn stage at ss_cold, -40 C, the DC output came 30.07 mV from the transient's, against the check's 30 mV, so the row had no value.
     - The held CMFB level is moved once by a secant step, at most 1 mV, to the transient's output common mode; a larger step is not taken and the check judges the untrimmed point.
     - ``stage_ac`` prints the trim: 2 to 9 uV at every corner and temperature, with the common mode then within 0.2 mV.
   * - stage_step, stage_psr
     - On the drawn stage, ``stage_step`` at ff_hot, -40 C stopped on a time step too small 0.7 ns after a falling clock edge, and ``stage_psr`` at ff_hot twice at the same place and once on the power-up ramp at ss_cold.
     - Breakpoints through the first 2 ns of both clock edges, and through the power-up ramp in ``stage_psr``.
     - ``stage_settling`` and ``supply_rejection`` at every corner.
   * - sense_drive
     - At ss MOS, 1.32 V, -40 C the stator switch's well on VDD leaves it in weak inversion, and the stage settles in 240 ns (``doc/failures/stator_switch_well.rst``).
     - The wells of both VREF1 switches (stator and calibration plate) are on VREF1: 100.8 ns and 77.6 deg / 78.6 dB at that crossing.
     - ``make crossings`` (``doc/crossings.rst``); ``stage_settling`` and ``stage_pm`` at every corner.
   * - clkgen
     - The slot gap was 1.75 to 2.60 ns against 5 ns, and two slower gap delays made whole-circuit runs stop, because a minimum inverter on a slow ramp switched inside one time step.
     - Six long-channel inverters, each on its own 37 fF, make the gap: every node ramps in about 1 ns (``doc/failures/slot_gap.rst``).
     - ``slot_gap`` in ``sign`` at every corner; four ``offset`` samples at ff_hot finished with and without the long runs' breakpoints.
   * - cal bench
     - TMODE changed to 10 on the last sample of the pair's 33-frame ramp, so the first calibration runs to finish had no residual figure.
     - TMODE 10 four frames later, run to 245 us (``doc/failures/cal_tmode_window.rst``). Not rerun yet.
     - ``cal_offset`` outside CI.
   * - ota_fc
     - A 20 mV VDD step in slot B gave 272 uV at ff_hot; bias current and body effect moved the common mode, which the MIM replica made differential.
     - Sinks three quarters on vbn, pair well on tail (``doc/failures/psr_step_in_slot.rst``).
     - ``supply_rejection_in_slot``

Model, comparator and logic flow
--------------------------------

These came up when the behavioural model, the logic's reset test and its flow were built, and in the review of those parts.

.. list-table::
   :header-rows: 1
   :widths: 14 30 30 26

   * - Block
     - Failing case
     - Fix
     - Covered by
   * - strongarm
     - The model's comparator ramp gave a 14.6 mV threshold at tt with 3 of 32 decisions against it. With the input held at +20 mV and then -20 mV the latch gave the same bit, because the NAND latch loaded xn and xp by its state; at ff_hot the 2 um tail fired the latch inside the clock edge, and the bit followed the time step (``doc/failures/comparator_memory.rst``).
     - Equal inverter loads on xn and xp ahead of a NOR latch, and a 0.5 um tail. Thresholds -4.95, -0.45 and 1.05 mV at tt, ss_cold and ff_hot (``signoff sim signoff/readout.toml model`` at each corner, commit 77e88f6).
     - ``comparator_offset`` (model bench, every corner)
   * - trim_dac
     - The search leaves one trim unit (2.7 fF) on MASS at zero offset, and any offset leaves up to one unit. The loop divides that charge by Cs+ + Cs-, which grows with x^2, so a 16 g tone carries HD2 near -70 dBc in the band, and the model's SNDR stays under 70 dB without noise.
     - None yet. A finer trim step would reduce it.
     - ``sndr`` (pending)
   * - int1
     - int1's own flicker noise is not chopped and was not in the noise budget. With the DAC stage's flicker, the model's SNR is about 72 dB at every corner.
     - None yet.
     - ``sndr`` (pending)
   * - model
     - The model's comparator offset read from a ramp with ngspice's own step control was set by the time step at ff_hot.
     - ``model_parts.sp`` holds its step to 0.25 ns.
     - ``comparator_offset``
   * - cal_ctrl flow
     - The logic is clocked by FRAME, a quarter of the slot rate. The flow times it at the slot period (244 ns), which is tighter than it needs; setup slack is 22.8 ns there.
     - Kept, so that the outputs settle within the first slot of a frame.
     - ``logic_setup``, ``logic_hold``
