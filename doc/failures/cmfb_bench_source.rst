Stage benches held the CMFB nodes from the circuit
==================================================

Symptom
  The converter-stage benches fed each CMFB control node through a behavioural source and a 1e12 H inductor, in the transient benches as well as in ``stage_ac``. The source computed the node's level from the amplifier's own output common mode. ``stage_ac`` accepted an operating point whose output common mode was up to 150 mV off VCMO.

Cause
  A CMFB control node holds only charge, so an operating point has nothing to set it. The source closed the common-mode loop at DC with an ideal element, and in the transient benches it stayed attached to a node of the IP for the whole run. The check was loose enough to pass an operating point far from the one the stage runs at.

Fix
  ``stage_step`` and ``stage_psr`` start from power-up with nothing attached to the IP. VDD and the references ramp from zero in 200 ns, RST_N is released half a frame later, and the stage is measured from the fifth frame after release, when the output common mode is within about 10 mV of its final level.

  ``stage_ac`` first runs eight frames of the slot sequence from power-up. It reads every CMFB node and both summing nodes of each charge amplifier 3 ns before the end of slot B (amplifying) and slot D (holding), and holds them at those fixed levels through 1 TH for the operating point and the AC analysis of that state. At tt the operating point then reproduces the transient's output within 0.1 mV. At -40 C its common mode lies up to 19 mV from the transient's, so the check allows 30 mV on the common mode and 10 mV on the differential output; a wrong operating point is off by tenths of a volt.

  A 1 TH inductor stops ngspice's first time step after an operating point (time step too small at 2 ps), so the transient starts with ``uic``. Every node is at zero at power-up in any case, and the paths carry no current from the start.
