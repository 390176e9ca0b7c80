Stator switch weak at slow MOS and high supply
==============================================

Symptom
  At ss MOS, 1.32 V, -40 C with worst-case passives (``slow_cold_high`` in ``crossings/crossings.toml``), ``stage_step`` settled in 240.0 ns against 200 ns. The operating-point check of ``stage_ac`` failed in the amplifying state. Its differential output was 0.85 V off the transient's, and the open-loop gain at that point was 33.8 dB. The bias units gave 8.2 uA, against 8.0 uA at ss_cold, so the bias had not fallen.

Cause
  The PMOS that passes VREF1 to a stator (``xs1p`` in ``sense_drive_leg``) has its well on VDD. Its gate drive is VREF1 (0.6 V) at every supply, while the reverse bias from source to well is VDD less VREF1 and grows with the supply. At ss MOS and -40 C its threshold is 0.52 V with the well on its source, 0.58 V at 1.08 V and 0.61 V at 1.32 V. At 1.32 V the switch is therefore in weak inversion:

  .. list-table::
     :header-rows: 1

     * - corner
       - threshold (V)
       - on-resistance, stator at 0 V (kOhm)
       - on-resistance, stator at 0.59 V (kOhm)
     * - ss, 1.08 V, -40 C
       - 0.58
       - 26
       - 3.9
     * - ss, 1.32 V, -40 C
       - 0.61
       - 56
       - 8.6
     * - ss, -40 C, well on VREF1
       - 0.52
       - 7.5
       - 1.2
     * - tt, 1.2 V, 27 C
       - 0.49
       - 5.3
       - 1.0

  In ``stage_step`` at 1.32 V the stator (about 2.1 pF) rose with a time constant of about 115 ns, and was still 12 mV short of VREF1 at the end of slot B. The charge amplifier follows the stator, so its output was still moving when the slot ended.

  ``stage_ac`` reads the summing nodes 3 ns before the end of slot B and holds them at those levels for its operating point. They were 1.2 mV apart while the loop followed the stator, and the amplifier's 78 dB then drives its output to -0.98 V differential, where the gain is 33.8 dB. The amplifier itself is in saturation at this corner. ``benches/char/ota_op.sp`` gives 78.7 dB, a 33.0 uA tail, 87 mV of margin on the sinks and 71 mV on the boost PMOS.

Fix
  Both PMOS that pass VREF1, the stator switch ``xs1p`` of ``sense_drive_leg`` and the plate switch of ``sense_drive_cal``, have their wells on VREF1 (commit 823d9d6). The threshold no longer depends on the supply. A stator or plate rises at most a few millivolts above VREF1, so its drain junction to that well stays off. The first table's runs below were made with the stator switch's change alone, before the commit:

  .. list-table::
     :header-rows: 1

     * - corner
       - stage_step, well on VDD (ns)
       - stage_step, well on VREF1 (ns)
       - stage_ac pm / gain, well on VDD
       - stage_ac pm / gain, well on VREF1
     * - ss, 1.32 V, -40 C, worst
       - 240.0
       - 99.6
       - no figure (differential off by 0.85 V)
       - no figure (common mode off by 38 mV), 80.2 deg / 78.7 dB in the log
     * - ss_cold, -40 C
       - 166.6
       - 104.7
       - 82.2 deg / 76.1 dB
       - no figure (common mode off by 34 mV), 82.0 deg / 76.1 dB in the log
     * - tt, 27 C
       - 82.8
       - 74.1
       - 79.4 deg / 74.8 dB
       - 79.4 deg / 74.8 dB
     * - ff_hot, 85 C
       - 64.1
       - 59.6
       - 77.8 deg / 73.4 dB
       - 77.7 deg / 73.4 dB
     * - ff, 1.08 V, 85 C, best
       - 65.9
       - 63.3
       - 78.6 deg / 68.5 dB
       - 78.6 deg / 68.5 dB

  The common-mode failures in the last column came from the operating-point check of ``stage_ac``, not from the circuit. With the CMFB node held at its transient level, the output common mode moves by 3.5 V for 1 mV on that node at ss, 1.32 V, -40 C, so the check's 30 mV window spans about 9 uV on the CMFB node, which a transient at reltol 1e-3 does not resolve. ``stage_ac`` now trims the held level by one secant step of at most 1 mV before the check (design review, drawn converter stage). With both wells on VREF1 and that check, on the drawn stage (``signoff sim``, the committed change):

  .. list-table::
     :header-rows: 1

     * - corner
       - stage_step (ns)
       - stage_ac pm / gain
     * - ss, 1.32 V, -40 C, worst (``crossings/crossings.toml``)
       - 100.8
       - 77.6 deg / 78.6 dB
     * - ss_cold at -40, 27 and 85 C
       - 106.3, 96.4, 91.0
       - 78.3 to 79.4 deg / 71.3 to 76.2 dB

  ``sign`` at tt and ss_cold read the same steps as before to 0.05 mV (71.50 / 71.56 mV and 67.20 / 67.26 mV).

