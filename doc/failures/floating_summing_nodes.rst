No operating point with floating summing nodes
==============================================

Symptom
  With the gain-boosted amplifier, stage_step found no operating point at ss_cold, -40 C. gmin stepping, source stepping and the transient operating point all failed, and the run stopped. The other temperatures and corners ran.

Cause
  stage_step starts from an operating point in reset, where the converter stage's summing nodes are open at DC: only rshunt and the off switches' leakage, which vanishes at -40 C, define them. An amplifier with 75 dB of gain then has no well-conditioned DC solution for its differential output. The first-cut amplifier had 38 dB and found one.

Fix
  Pending in the bench: the summing nodes want a 1 TH tie to VCMI, as in stage_ac and loops. A copy of the ss_cold, -40 C deck with those ties finds its operating point by source stepping and settles in 95.8 ns. stage_psr starts the same way. The whole-circuit benches start from a supply ramp and are not affected.
