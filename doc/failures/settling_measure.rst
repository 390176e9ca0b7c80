Settling read against a moving final value
==========================================

Symptom
  stage_settling read about 240 ns at 85 C at every corner and 188 ns at ff_hot, 27 C, where the waveform settles in 84 to 96 ns.

Cause
  Two:

  - ``meas/step.py`` takes the final value where the amplifying slot signal crosses VDD/2 on its fall. By then the end-of-slot switching has already moved the output by about 0.14 mV, more than the 0.1% band (137 uV at tt), so the last excursion is counted as unsettled. Taking the final value 1 ns before the edge gave 87 to 143 ns everywhere except ff_hot at 85 C (scratch runs of the stage_step deck).
  - At ff_hot, 85 C, the cal_pair switch leaks 3.8 nA from MASS to its plate, which is parked at VSS, and the output drifts about 3.9 mV/us through slot B. It never settles (206 ns even with the earlier final value).

Fix
  ``meas/step.py`` now reads the final value 2 ns before AMP falls through VDD/2. Its test record ends each pulse with a 0.6 mV kick that starts 0.8 ns before that crossing, and the old reading gives nearly the whole window there.

  The common plate of ``cal_pair`` parks at VCMI. The open switch then has MASS on one side, VCMI on the other and its gate 0.25 V below both. At ff_hot, 85 C, a single sg13_lv NMOS with 0.25 V across it leaks 0.68 nA per um of width at L = 0.13 um with its gate at its source, and 1.3 pA per um with its gate 0.25 V below. Note that a longer channel does not help here: at L = 0.3 um the figures are 4.2 nA and 3.1 pA per um, because the halo implant lowers the threshold of long devices. The switch is 4u/0.3u (500 Ohm at VCMI at ss_cold), so it leaks about 12 pA.
