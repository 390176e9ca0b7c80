Comparator decisions that repeat the last bit
=============================================

Symptom
  The model's comparator ramp (``benches/model_parts.sp``, a 48 mV differential ramp over 32 frames) gave decisions that no single threshold explained: 3 of 32 contradicted the best threshold (14.6 mV) at tt and 11 of 32 at ff_hot. A scratch copy of that deck held the input at +20, -20, +5 and -5 mV for eight frames each. At tt the latch gave the same bit for +20 and -20 mV, and at ff_hot its bits came out at random for every input.

Cause
  Two causes, one in the circuit and one in the simulation.

  - The NAND set-reset latch hung straight on the StrongARM outputs xn and xp, and its loading on them depended on the bit it held. With Q high, the QB-side NAND's NMOS was inverted down to VSS and loaded xp with its whole gate capacitance, while the Q side's stack floated. xp then fell first on the next decision, so the latch repeated its last bit for inputs up to at least 20 mV at tt. At ff_hot with steps held to 20 ps it gave the right bit at 20 mV but repeated the last one at 5 mV.
  - At ff_hot the 2 um tail discharged dn and dp within the 1 ns clock edge, so the cross-coupled pair fired before the input pair had integrated any difference. With ngspice's own step control (up to 1 ns there) the decision followed the time step, not the input. With the inverter loads below but the 2 um tail, steps held to 0.25 ns gave the wrong sign in all 32 frames at ff_hot, and 20 ps steps the right one.

Fix
  xn and xp each drive one minimum inverter, whose input load is the same on both sides in every state, and the inverters drive a NOR set-reset latch with the clear on Q's gate. The tail is 0.5 um wide, so that dn and dp fall over about 2 ns and the input pair sets the imbalance before the latch fires. With both changes and steps held to 0.25 ns, the held-input deck gave the right bit in every frame at ±20 and ±5 mV at tt, ss_cold and ff_hot, and at ±2 and ±1 mV at ff_hot. At tt two of eight frames at +2 mV and every frame at -1 mV were wrong, so the decision is resolved to about 2 mV there. These were scratch copies of ``benches/model_parts.sp``; they are not committed.

  The comparator clock (slot A) rises at the end of the slot gap, inside the 0.25 ns breakpoints of ``benches/slot_edges.inc`` that the long runs take. ``benches/model_parts.sp`` holds its step to 0.25 ns for the same reason.

  In the loop, ``conv_forced`` with the new latch (commit f140b9a) finished at tt and ff_hot with density errors of +0.0035 and +0.0023 at -16 g, against +0.0051 and +0.0046 with the old latch (commit 7a6ec99). No run with the search has been made on the new latch yet.
