Reset held both CMFB phases and tied VCMO to the outputs
========================================================

Symptom
  In reset the amplifier outputs dragged VCMO with them.

Cause
  clkgen held slot C and H2 on through reset while the counter sat in slot A, so PH1 and PH2 were both on. Each CMFB sampling capacitor then joined VCMO to an amplifier output and the bias reference to the CMFB node at once.

Fix
  Only slot C is held on in reset, so that the DAC stage resets with the converter stage. H2 follows the counter. The CMFB node is left to its capacitors during the two reset frames and settles in the first frames after release, well inside the 21 frames of integrator reset. The sink split (three quarters fixed, one quarter under CMFB) and equal sampling and sensing capacitors make the loop remove about 40% of a common-mode error each frame.
