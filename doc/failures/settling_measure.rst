Settling read against a moving final value
==========================================

Symptom
  stage_settling read about 240 ns at 85 C at every corner and 188 ns at ff_hot, 27 C, where the waveform settles in 84 to 96 ns.

Cause
  Two, not yet fixed:

  - ``meas/step.py`` takes the final value where the amplifying slot signal crosses VDD/2 on its fall. By then the end-of-slot switching has already moved the output by about 0.14 mV, more than the 0.1% band (137 uV at tt), so the last excursion is counted as unsettled. Taking the final value 1 ns before the edge gave 87 to 143 ns everywhere except ff_hot at 85 C (scratch runs of the stage_step deck).
  - At ff_hot, 85 C, the cal_pair switch leaks 3.8 nA from MASS to its plate, which is parked at VSS, and the output drifts about 3.9 mV/us through slot B. It never settles (206 ns even with the earlier final value).

Fix
  Pending: the measurement's final value must be taken before the slot ends (with a test that catches the old reading), and the cal_pair park needs a leakage-free arrangement, for example parking the common plate at VCMI rather than VSS.
