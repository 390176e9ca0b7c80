Bitstream at mid-rail in one frame
==================================

Symptom
  The forced-logic conversion ``conv_forced`` at ss_cold (commit 7a6ec99) ran all 170 frames, but the measurement refused the record: BS read 0.54 V, half the 1.08 V supply, in the middle of slot C of frame 153, neither low nor high. The same deck finished at tt and ff_hot within 0.0051 of the prediction.

Cause
  Not established. BS is the comparator's latch output through a kit buffer, and a level of exactly half the supply for most of a slot points at the set-reset latch resting on its metastable point after the StrongARM released both inputs at once. That latch has since been found to load the StrongARM by its own state (``comparator_memory.rst``) and has been replaced. The run was not repeated with the new latch, and no node inside the comparator was saved in it.

Fix
  None aimed at this record. The latch of commit 77e88f6 is a NOR latch behind equal inverter loads; ``meas/conv.py`` still refuses a record whose BS is neither low nor high at a sampling point, so the case cannot pass unseen.
