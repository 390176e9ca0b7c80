Calibration bench changed TMODE inside the pair's ramp
======================================================

Symptom
  The first calibration runs to finish (tt, draw 1, both samples, commit aa0f0dd, about two hours each) were refused by the measurement: TMODE1 read 0.6 V, neither low nor high. Both searches had ended on the 187th frame after release, on codes 14 and 16.

Cause
  The bench. TMODE went to 01 at frame 193 and to 10 at frame 232. The residual is read from int1's ramp over 33 frames after the one-frame reset that follows the mode change, and since the logic takes a TMODE value only after two equal frames, that ramp ran from about frame 199 to frame 232. Its last sample fell on the edge of TMODE1, between two points of the 61 ns record. No calibration run had reached that point before, because every earlier one stopped on a time step too small or was cut after 3 minutes in CI.

Fix
  TMODE goes to 10 at frame 236, and the run is 245 us long. The run with the fix has not been made yet.
