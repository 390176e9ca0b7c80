References shorted through a stator in reset
============================================

Symptom
  A debug bench that forced FBEN high from time zero showed VREF1 at 0.55 V and VREF2 at 0.35 V at the operating point, and the run then stopped on a time step too small at STP.

Cause
  In reset clkgen holds slots A and C on together, so that both charge amplifiers reset and every CMFB node has a DC path. With FBEN high, one stator was joined to VREF1 by slot A and to VREF2 by slot C at once.

Fix
  cal_ctrl holds fb_en low in reset and until the search is done, and the benches drive the logic from cal_ctrl, so the two references are never selected together in the product. The debug bench now holds FBEN low in reset as the logic does. A gate of the feedback level by PH1 would remove the dependence on the logic and is a candidate for the next revision of sense_drive.
