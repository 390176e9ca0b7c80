Calibration logic
=================

The calibration logic (``cal_ctrl_core`` in ``rtl/cal_ctrl.sv``) holds the trim search, the test modes and the comparator clear. It is clocked once a frame and has two synchronisers on its asynchronous pins: ``reset_sync`` for RST_N and ``tmode_meta`` with ``tmode_sync`` for TMODE. The wrapper ``cal_ctrl`` only packs the ports into two vectors for co-simulation, so the flow takes ``cal_ctrl_core`` as its top.

Three benches check it, each a command bench with no corner in ``signoff/readout.toml``, and ``make logic`` runs all three through ``signoff sim``:

- ``logic_tb`` is the self-checking search bench.
- ``logic_reset`` (``benches/logic_reset.sv``) asserts RST_N in Icarus from power-up, before any clock edge, with CLK, COMP and TMODE at known values. It samples all 11 outputs before the first edge, after four edges in reset and after six edges past the release, and prints the number of outputs that were ever x or z.
- ``logic_flow`` (``flow/run.sh``) copies the RTL, the SDC and the flow's configuration into its run folder and takes the logic through the kit's stock OpenROAD flow to GDS. It then prints the router's last violation count and the worst setup and hold slack from OpenSTA, run on the final database and its extracted parasitics, with one corner loaded at a time.

Flow settings
-------------

.. list-table::
   :header-rows: 1

   * - Setting
     - Value
   * - Platform and cells
     - ihp-sg13g2, sg13g2_stdcell, Yosys with the slang front end
   * - Die and core
     - 150 x 150 um, core 20 to 130 um (the platform's power ring needs a core of about 100 um)
   * - Placement density
     - 0.4
   * - Corners
     - slow (1.08 V, 125 C) and fast (1.32 V, -40 C), CORNERS = slow fast
   * - Hold repair margin
     - 0.1 ns
   * - Clock tree
     - CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um
   * - Routing tracks
     - 0.48 um in x and 0.42 um in y on Metal1 to Metal5, layer adjustment 0.3
   * - Fill
     - sg13g2_fill_1 and sg13g2_fill_2 only, because decap cells break rule M1.b
   * - Cores
     - NUM_CORES = 2 unless the caller sets it

The SDC (``flow/cal_ctrl.sdc``) times the logic at the 4.096 MHz slot period (244.140625 ns), a quarter of the frame that actually clocks it. It sets derates of 0.95 early and 1.05 late on cells and nets, a clock uncertainty of 0.5 ns for setup and 0.05 ns for hold, and input and output delays of 48.8 ns (a fifth of the period) on COMP and the outputs. RST_N and TMODE have no input delay. Their paths are bounded by a 24.4 ns maximum delay that ignores clock latency, and hold and removal are not timed on them, because every register keeps its reset value until ``reset_sync`` passes the release on. The worst setup path is this bound, from RST_N to the clear of a TMODE register.

Results
-------

All figures are from ``make logic`` at commit edd269b, run on two cores (2 min 26 s in all). The run at commit 1e88758 gave the same figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - logic_tb failures
     - 0 of 465,416 checks, 2,133 searches
     - at most 0
   * - Unknown outputs after reset
     - 0 of 11
     - at most 0
   * - Routing violations after detailed routing
     - 0 (33, 26 and 6 after the router's first three passes)
     - at most 0
   * - Worst setup slack, slow corner, 5% derate
     - 22.835 ns
     - at least 0
   * - Worst hold slack, fast corner, 5% derate
     - 0.099 ns
     - at least 0

The final layout holds 176 cells (fill aside): 37 flip-flops, 90 gates with more than one input, 9 inverters, 9 clock buffers and 3 clock inverters, and 28 buffers from timing repair, 4 of them for hold. Their area is 3,159 um2, 27% of the core. The flow's own report, with both corners loaded together, gives 22.835 ns of setup slack and 0.095 ns of hold slack.

The reset test was also run on a copy of commit 1e88758 in which ``done`` had lost its asynchronous clear. It printed ``unknown_outputs = 1`` (``out_bits[9]``, before any clock edge), and ``signoff sim`` marked the row missed.
