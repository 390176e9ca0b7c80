Slot counter stepped wrongly
============================

Symptom
  The slot sequence from clkgen skipped and repeated slots (for example A B D A A C) and changed with the simulator settings.

Cause
  Three faults, each enough on its own:

  - The hand-written master-slave flip-flops were clocked by CK and CKB from one inverter, and CKB led CK. On both edges one latch opened before the other closed, so the new state raced through.
  - The counter was clocked from a tap of the long-channel delay line. That edge was several nanoseconds long, and one flip-flop saw the other's new output (a hold race).
  - The bench released RST_N 0.3 ns after a clock edge, which left the counter metastable.

Fix
  The counter and the chop divider use the kit's reset flip-flops, clocked by the buffered CLK pin. The gap enable falls one gate after that edge, before any flip-flop output moves, and its end comes from the delay line squared up by two inverters, so no slow ramp reaches a clock pin. The benches release RST_N midway between clock edges. The slot sequence was then correct over 40 slots with both integration methods that converge (trapezoidal at reltol 1e-3 and 2e-3).
