Crossings of the specification's ranges
=======================================

Each block's shortest bench was run once outside CI at four corners that the locked three do not cover (configuration ``crossings/crossings.toml``, the benches of ``make crossings``, each with ``signoff sim``). The temperature is the corner's own: -40 C for the slow corners, 85 C for the fast ones. Every figure is from the schematic but for the converter stage, which is the drawn and extracted one.

``stage_ac``, ``stage_step`` and ``loops`` ran at commit 823d9d6, with the stator switches' wells on VREF1. ``sign`` ran at commit 2b3095c, with clkgen's gap delay of six long-channel stages; ``sign`` is the only one of these benches that holds clkgen. ``startup`` holds only bias_gen, which has not changed since commit d4642c4, where it ran.

The comparator's latch changed after these runs (commit 77e88f6, ``doc/failures/comparator_memory.rst``). None of the benches above makes a decision with it. The model bench, whose comparator ramp is the latch's own block run, was run afterwards at the four crossings (commit f140b9a, ``signoff sim crossings/crossings.toml model`` with each corner's temperature):

.. list-table::
   :header-rows: 1

   * - Corner
     - Comparator threshold, decisions against it (of 32)
     - Model SNDR, density error at +16 g
   * - slow_cold_high
     - 1.05 mV, 0
     - 67.3 dB, -0.0061
   * - fast_hot_low
     - 1.05 mV, 9
     - 67.9 dB, -0.0046
   * - slow_mos_best_passives
     - no figure: the model's stage deck found no operating point
     - no figure
   * - fast_mos_worst_passives
     - 1.05 mV, 0
     - 66.2 dB, -0.0062

At fast_hot_low nine decisions of the ramp contradict its threshold, so the latch resolves only about 7 mV there, and that case is listed in ``signoff/pending`` (``comparator_fast_hot_low``) with the stage deck's failure at slow_mos_best_passives (``model_crossing_op``). Neither has been looked into yet.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS, supply, temperature, R and C
     - stage_ac pm / gain
     - stage_step
     - loops int1 pm / gain, int2 pm, CMFB pm
     - startup
     - sign steps, slot gap
   * - slow_cold_high
     - ss, 1.32 V, -40 C, worst
     - 77.6 deg / 78.6 dB
     - 100.8 ns
     - 86.2 deg / 78.7 dB, 79.8 deg, 74.9 deg
     - 0.76 us, 8.2 uA
     - 67.2 / 67.2 mV, 6.33 ns
   * - fast_hot_low
     - ff, 1.08 V, 85 C, best
     - 76.3 deg / 68.8 dB
     - 67.4 ns
     - 87.5 deg / 70.4 dB, 77.9 deg, 78.0 deg
     - 8.56 us, 16.5 uA
     - 76.2 / 76.3 mV, 6.56 ns
   * - slow_mos_best_passives
     - ss, 1.08 V, -40 C, best
     - 78.8 deg / 74.3 dB
     - 90.9 ns
     - 90.3 deg / 74.5 dB, 81.5 deg, 73.9 deg
     - 6.3 us, 10.2 uA
     - 76.5 / 76.5 mV, 7.85 ns
   * - fast_mos_worst_passives
     - ff, 1.32 V, 85 C, worst
     - 76.4 deg / 74.4 dB
     - 77.8 ns
     - 86.1 deg / 74.7 dB, 79.1 deg, 76.6 deg
     - 2.44 us, 14.8 uA
     - 67.2 / 67.2 mV, 5.99 ns

Findings
--------

- At slow MOS, high supply and cold with the worst-case passives, the converter stage settled in 240 ns against 200 ns at commit d4642c4, and the operating-point check of ``stage_ac`` failed in the amplifying state. The PMOS that passes VREF1 to a stator had its well on VDD, so at 1.32 V it was in weak inversion and the stator was still rising when slot B ended (failure note "Stator switch weak at slow MOS and high supply"). With its well on VREF1 the stage settles in 100.8 ns there and ``stage_ac`` reads 77.6 deg and 78.6 dB.
- At fast MOS, low supply and hot, int1's open-loop gain is 70.4 dB, just over its 70 dB row.
- The slot gap is 5.99 to 7.85 ns at the crossings (row: at least 5); it was 1.53 to 2.07 ns on the first gap delay at commit d4642c4.
- The comparator and the logic have no bench of their own here: the comparator is held cleared in ``sign``, and ``cosim`` does not depend on the corner.
