Crossings of the specification's ranges
=======================================

Each block's shortest bench was run once outside CI at four corners that the locked three do not cover, with ``make crossings`` (configuration ``crossings/crossings.toml``, commit d4642c4). The temperature is the corner's own: -40 C for the slow corners, 85 C for the fast ones. Every figure is from the schematic.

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
     - no figure: operating point off in the amplifying state, 33.8 dB
     - 240.0 ns (row: 200)
     - 86.2 deg / 78.7 dB, 79.8 deg, 74.9 deg
     - 0.76 us, 8.2 uA
     - 63.6 / 63.8 mV, 1.53 ns
   * - fast_hot_low
     - ff, 1.08 V, 85 C, best
     - 78.6 deg / 68.5 dB
     - 65.9 ns
     - 87.5 deg / 70.4 dB, 77.9 deg, 78.0 deg
     - 8.56 us, 16.5 uA
     - 76.4 / 76.6 mV, 1.88 ns
   * - slow_mos_best_passives
     - ss, 1.08 V, -40 C, best
     - 81.6 deg / 74.1 dB
     - 137.9 ns
     - 90.3 deg / 74.5 dB, 81.5 deg, 73.9 deg
     - 6.3 us, 10.2 uA
     - 76.7 / 76.7 mV, 2.07 ns
   * - fast_mos_worst_passives
     - ff, 1.32 V, 85 C, worst
     - 78.9 deg / 74.3 dB
     - 78.9 ns
     - 86.1 deg / 74.7 dB, 79.1 deg, 76.6 deg
     - 2.44 us, 14.8 uA
     - 67.4 / 67.3 mV, 2.01 ns

Findings
--------

- At slow MOS, high supply and cold with the worst-case passives, the converter stage settles in 240 ns against 200 ns and the operating-point check of ``stage_ac`` fails in the amplifying state. The bias and the amplifier are not the cause. The bias units give 8.2 uA there against 8.0 uA at ss_cold, and the amplifier alone has 78.7 dB with every source in saturation. The PMOS that passes VREF1 to a stator has its well on VDD, so at 1.32 V it is in weak inversion and the stator is still rising when slot B ends (failure note "Stator switch weak at slow MOS and high supply"). This case is not mended yet and stands in ``signoff/pending`` (``crossing_slow_cold_high``).
- At fast MOS, low supply and hot, int1's open-loop gain is 70.4 dB, just over its 70 dB row.
- The slot gap is short at every crossing, as at the locked corners (``slot_gap`` in ``signoff/pending``).
- The comparator and the logic have no bench of their own here: the comparator is held cleared in ``sign``, and ``cosim`` does not depend on the corner.
