Stators dipped to VSS between slots
===================================

Symptom
  Whole-circuit runs stopped with a time step too small at STP, at slot boundaries.

Cause
  The VSS switch of each stator was the NOR of its two reference switches, so it turned on in every non-overlap gap. A stator at VREF1 or VREF2 fell to VSS for a few nanoseconds and came back, while the proof mass floated with both mass switches open. The extra swings gave the simulator needless, sharp events on a node with a 1.5 pF pad and a 200 Ohm driver.

Fix
  The VSS switch is now also gated off in the gaps (a NOR3 with the gap signal, the NOR of PH1 and PH2), so a stator holds its level on its pad between slots and moves once, from one level to the next.
