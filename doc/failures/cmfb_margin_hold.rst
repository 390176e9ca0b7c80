CMFB loop margin read at 240 Hz
===============================

Symptom
  The first full sign-off run read a worst CMFB phase margin of 24.9 deg at ss_cold, with every CMFB loop crossing unity near 240 Hz instead of tens of MHz. tt and ff_hot read 82 to 103 deg.

Cause
  The benches hold each CMFB node at its settled level through an inductor from a behavioural source. In that run the inductor was 1 MH, which is only 1.5 GOhm at 240 Hz, about the impedance of a CMFB node's capacitance there. At ss_cold the first-cut CMFB had little loop gain of its own (switches open, sinks in triode), so the ideal hold path set the loop gain below a few kHz. Rerunning the cells of that run (unchanged until this fix) at ss_cold gives 24.9 deg at 237 Hz with 1 MH and 85.3 deg at 68 MHz with the present 1 TH hold.

  A second hazard gives the same kind of wrong reading. When gmin and source stepping fail, ngspice quietly takes a transient operating point, in which a 1 TH inductor carries no current. The summing nodes and CMFB nodes then sit wherever the transient left them and the AC runs linearise around that point. With the gain-boosted amplifier this happened in stage_ac at tt, 27 C.

Fix
  - The AC benches (stage_ac, loops) hold through 1 TH. The transient benches keep 1 MH, which is what their first time step allows and carries no current that matters over a few microseconds.
  - ``benches/loops.sp`` runs an operating point before each case and prints no margin when a hold inductor or a summing node is more than 1 mV off, so the row fails instead of reading a wrong figure.
  - ota_fc carries node guesses for its folding, boost and CMFB nodes, with which stage_ac and loops find a DC solution at every corner. stage_step still does not at ss_cold, -40 C (section "No operating point with floating summing nodes").
