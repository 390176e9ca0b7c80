Output reset fought the amplifiers
==================================

Symptom
  In the first whole-circuit run VCMO sat near 50 mV instead of 600 mV during the power-on reset, and every stage output sat near ground.

Cause
  The charge amplifiers and integrators reset their outputs by tying each output to VCMO. While the CMFB node is held at its reference in reset, an output branch is not balanced, so its surplus current flowed through the reset switch into VCMO. Eight outputs together pulled the divider-fed VCMO to the rail.

Fix
  The output reset now shorts OUTP to OUTN only, and the summing nodes still go to VCMI. The differential output is cleared and the CMFB sets the level, so nothing fights it. VCMO only feeds the CMFB sampling capacitors. bias_gen also buffers VCMI and VCMO.
