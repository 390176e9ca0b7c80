Mid-rail switches open at ss_cold
=================================

Symptom
  supply_rejection failed: the 24 samples of the first full run spread from -1085 to +324 uV against ±200 uV, and the worst were at ss_cold. The converter output left by the reset followed the input offset of each sample, at about 6.6 times that offset.

Cause
  The output reset shorts of ``charge_amp`` and ``sc_int`` and the sampling gates of the integrator inputs were minimum-length transmission gates. Their channels sit at VCMO, mid-rail, and at ss_cold (1.08 V, -40 C) a minimum-length gate with the body effect of that level conducts on neither side. The 1u/2u gates that served both measured 59 kOhm at 0.5 V and 115 kOhm at 0.55 V. The OTA then drives its own offset into the short during reset, and that residual stays on Cf when the reset opens, so it moves with the supply like an offset of its own.

Fix
  The mid-rail gates are 0.5 um long, where the NMOS threshold at ss_cold is 0.37 V instead of 0.55 V. On-resistance was measured with both terminals at the level named, body at its rail, ss, 1.08 V, -40 C:

  .. list-table::
     :header-rows: 1

     * - Switch
       - Size (NMOS / PMOS)
       - On-resistance
       - Time constant
     * - output short, ``charge_amp``
       - 4u/0.5u, 8u/0.5u
       - 2.4 kOhm at 0.54 V, 3.7 kOhm at worst (0.64 V)
       - 1.5 ns on the outputs (Cf and CMFB load, 1.2 pF a side)
     * - output short, ``sc_int``
       - 4u/0.5u, 8u/0.5u
       - same
       - 1.2 ns (int1), 0.6 ns (int2)
     * - sampling and plate short, ``sc_input`` and ``sc_input_signed``
       - 1u/0.5u, 2u/0.5u
       - 12 kOhm at 0.54 V, 17 kOhm at worst (0.62 V), plus 2.3 kOhm to VCMI
       - 7.7 ns on 400 fF (C1, C2), 3.8 ns on 200 fF (C3)
     * - sampling, ``sc_input_dac``
       - 1u/0.13u NMOS only
       - 3.2 kOhm at 0.3 V
       - 0.6 ns on 100 fF (C4)

  The sampling gates open after the plate switches at VCMI, which open on the early edge, so their larger channel charge leaves no error on the capacitors. The output shorts open after the summing-node switches for the same reason. The PMOS half of each gate adds about 20% at 0.54 V and takes over above 0.6 V.
