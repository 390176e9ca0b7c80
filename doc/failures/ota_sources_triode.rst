Amplifier current sources in triode
===================================

Symptom
  The first-cut ota_fc had every current source in triode at every corner. The sinks sat at 86, 127 and 176 mV against a Vdsat of 115, 160 and 208 mV (ss_cold, tt, ff_hot), and the open-loop gain was about 38 dB.

Cause
  Two, one behind the other:

  - The cascode gates came from quarter-width diodes. In weak inversion a quarter-width diode adds only n Ut ln 4, about 40 mV, where the sources needed their Vdsat plus a margin, 0.16 to 0.27 V.
  - With the sources in saturation the folded cascode still reached only about 54 dB at tt. The sg13_lv NMOS has an Early voltage near 2 V even at L = 2 um (4 V at L = 8 um), so the NMOS side of the output (cascode gm ro of 20 to 30 times a sink ro of about 30 kOhm) stays near 1 MOhm while the PMOS side is about 30 MOhm.

Fix
  - The PMOS cascode gate comes from a diode of the cascode's length and current density standing on a resistor, so the load drains sit at I x R below VDD.
  - Each NMOS cascode gate is driven by a PMOS common-source boost amplifier (gain about 24) that holds the folding node at I x R, set by a replica of the boost device on a resistor. A 0.14 V level shift (the pair current through a 5.3 kOhm resistor) gives the boost PMOS drain-source room above the cascode gate, which it lacks at ff_hot without it. Gate capacitors of 0.5 pF set the boost loops' unity gain at 12 to 17 MHz and hold the cascode gates still above it. Without them the converter stage's hold loop crossed at 217 MHz with no phase margin, and with 0.25 pF it kept only 62 deg in an open-loop estimate.
  - The bias current from bias_gen rises 2.4 times from ss_cold to ff_hot, more than the saturation voltages do (1.7 times), so part of each I x R resistor is rhigh, whose negative temperature coefficient and corner flatten I x R to match.

  Measured with ``benches/char/ota_op.sp`` at VCMO (margins are Vds less the model's Vdsat):

  .. list-table::
     :header-rows: 1

     * - corner
       - gain (dB)
       - sinks (mV)
       - loads (mV)
       - boost PMOS (mV)
       - tail current (uA)
       - pair gm (mS)
     * - ss_cold
       - 76.4
       - 75
       - 69
       - 64
       - 31.5
       - 0.45
     * - tt
       - 75.1
       - 81
       - 88
       - 91
       - 52.3
       - 0.54
     * - ff_hot
       - 73.8
       - 72
       - 85
       - 113
       - 79.0
       - 0.63

  With each output 0.17 V from VCMO, the largest stage output, the gain is 75.2, 73.3 and 71.4 dB. At ss_cold it is 71.8 dB with the outputs at 0.30 and 0.78 V. The cell has 30 transistors against 28 before (the boost adds six, and the cascode diodes of the first cut and two CMFB switches went) and six kit resistors. A chain of 20 of these resistors ran at 82 us a Newton iteration, so each costs at most about 4 us, against 6 to 7.6 us for a transistor.
