Slot counter skipped at ff_hot
==============================

Symptom
  The ``sign`` bench at ff_hot stopped in its measurement: FRAME edges at 0.885 us and 1.617 us, 732 ns apart instead of one frame. The same deck at tt passed with a 30 ns step cap and failed with a 10 ns cap. Saved waveforms of the counter showed q0 taking q1n's new value on the edge at 1.343 us, and q1 taking q0's new value on the edge at 1.831 us.

Cause
  The step control, not the circuit. The flip-flops' clock buffered from CLK, a 2-inverter delay in each flip-flop's input, and a reset release moved off the falling clock edge each left the failure exactly where it was. A 2 ns step cap, or breakpoints every 0.25 ns through the first 2 ns of each rising clock edge, removed it with the 30 ns cap kept elsewhere (scratch runs of the ``sign`` deck from 0 to 2.2 us at ff_hot).

Fix
  ``benches/fixture.inc`` carries the edge breakpoints for every whole-circuit bench. They cost about 1% more iterations a frame at tt. The ``sign`` bench then passed at ff_hot (int1 steps 76.6 and 76.7 mV) and at tt. ``meas/frames.py`` refuses any record whose FRAME edges are not one frame apart, so a skip can never pass as a figure.
