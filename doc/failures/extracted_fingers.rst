Drawn converter stage simulated finger by finger
================================================

Symptom
  With the drawn ``charge_amp`` in the readout's benches, ``stage_ac`` at tt took 14 min 7 s of CPU against 6 min 18 s on the schematic, with the same figures within 3 deg. The whole-circuit benches, which hold two copies of the cell, would have slowed down the same way and run past their time-outs in CI.

Cause
  Magic writes every finger of a multi-finger transistor as its own device, so the extracted cell had 195 MOS devices where the schematic has 36. ngspice evaluates each PSP instance at every Newton iteration, at about the same cost whatever its width.

Fix
  ``layout/merge_fingers.py`` joins the extracted fingers that share all four nets, the model and the length into one device with their ``ng`` and summed width and junction areas, joins MIM units on the same plates with ``m``, drops the dummies with drain, gate and source on one net, and keeps every wire capacitor. ``make pex`` writes the merged netlist and ``signoff/readout.toml`` names it as the cell's ``extracted`` netlist. ``stage_ac`` at tt then took 6 min 28 s, and its phase margins moved by less than 0.6 deg from Magic's netlist (77.5, 76.9 and 76.6 deg at -40, 27 and 85 C against 77.0, 76.4 and 76.1 deg). ``tests/test_merge_fingers.py`` covers the merge.
