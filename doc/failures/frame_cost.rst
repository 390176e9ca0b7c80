Whole-circuit frame cost far over the plan
==========================================

Symptom
  The plan allows 2 s of CPU a frame. A first-cut whole-circuit frame costs about 17 s at tt and about 50 s at ss_cold.

Cause
  The kit's PSP transistor model costs 12 to 16 us per device evaluation in ngspice on this machine (measured on chains of 10 and 40 inverters: 20 devices at 0.25 ms per Newton iteration, 80 devices at 1 ms). The core holds about 620 MOS devices, including about 100 in the slot generator and 64 in the kit buffers, the multiplexer and the inverters that carry the logic in, so an iteration costs about 9 ms. A frame takes 1,500 to 2,500 iterations, because every slot edge sets off a cascade of logic and switch events. The KLU solver made no difference, which confirms that device evaluation, not the matrix, dominates.

Fix
  Not fixed. The slot generator lost its hand-written flip-flops, its second and third delay taps and its counter clock buffer (section "Slot counter stepped wrongly"), and relaxed tolerances were tried, but the cost per frame stays near 17 s. A 348-frame conversion run costs about 100 CPU minutes at tt and about 5 hours at ss_cold, so the whole-circuit benches are capped in CI (signoff/budget-ci.toml) and their rows stand in signoff/pending. The next cuts are the trim and sense logic (shared decoders instead of one gate tree per plate) and the four OTA bias branches, which could share one set of cascode biases from bias_gen.
