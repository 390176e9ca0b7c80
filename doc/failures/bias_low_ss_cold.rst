Bias current low at ss_cold
===========================

Symptom
  At ss_cold bias_gen gave each amplifier 6.1 uA, a 23.7 uA tail and a pair gm of 0.27 mS against 0.35 mS.

Cause
  The constant-gm core is PTAT and runs on the high-sheet resistor corner there. Its devices are in moderate inversion, so its I x R is not a fixed multiple of Ut either: 43, 59 and 76 mV at ss_cold, tt and ff_hot, or 2.1, 2.3 and 2.5 Ut. The output devices also sat only 46 mV above their Vdsat at ss_cold.

Fix
  The outputs are five units instead of four, and the output drains sit at 0.25 V at ss_cold (Rcas 210 kOhm), 0.15 V above Vdsat. Each output now gives 8.0, 13.1 and 19.6 uA (ss_cold, tt, ff_hot), and the amplifier tail is 31.5, 52.3 and 79.0 uA with a pair gm of 0.45, 0.54 and 0.63 mS. The remaining spread is carried by the amplifier's I x R resistors (section "Amplifier current sources in triode").
