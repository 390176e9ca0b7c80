Long-channel threshold at ss_cold
=================================

The mid-rail switches (VCMO and stage outputs, VREF1, the int1 input sampling) are transmission gates, and their overdrive at ss_cold, 1.08 V, sets their size. We measured the sg13_lv threshold before sizing them.

Method: ``benches/char/vth.sp`` (``make vth``), kit models at mos_ss, -40 C, W = 1 um, |Vds| = 50 mV, body at source, threshold taken where the drain current reaches 100 nA times W/L.

.. list-table::
   :header-rows: 1

   * - L (um)
     - NMOS Vth (V)
     - PMOS Vth (V)
   * - 0.13
     - 0.550
     - -0.568
   * - 0.3
     - 0.415
     - -0.483
   * - 0.5
     - 0.368
     - -0.461
   * - 1
     - 0.328
     - -0.446
   * - 2
     - 0.300
     - -0.438

The halo implant lowers the NMOS threshold by 0.25 V from minimum length to 2 um, much more than the PMOS one.

At 1.08 V a gate at mid-rail (0.54 V) has 0.54 V of gate drive on each side. A minimum-length NMOS has none left at ss_cold, and a minimum-length PMOS is below threshold. The first-cut switches are therefore transmission gates, where one side conducts over each half of the range, and the summing-node switches are NMOS at VCMI (0.25 V), with 0.83 V of gate drive less a threshold of 0.55 V plus body effect. Lengthening the mid-rail devices to 0.5 um would buy 0.18 V of NMOS overdrive at ss_cold, at four times the channel charge; that trade is left to the corner work, where the ss_cold settling of each switch is simulated.
