Behavioural model
=================

The model in ``model/`` steps the slot timing of the readout one frame at a time, with the sensor's mechanics, the two charge amplifiers, the two integrators, the comparator, the chopper and the trim DAC as they are built. It takes its parameters from block runs that it makes itself at the corner, runs the same trim search as ``rtl/cal_ctrl.sv``, and then converts a 16 g tone at 7 fs/2^17 (54.7 Hz) for 2^17 frames. SNDR and HD3 are read in 250 Hz from that record with a Hanning window. ``make model CORNER=...`` runs it through ``signoff sim`` as the bench ``model``.

Frame equations
---------------

Each block is one function in ``model/frame.py`` and the frame loop calls them in slot order. With frame index n, chop state c[n] = +1 or -1 (it changes every frame) and bit b[n] latched at the end of slot D:

::

    sensor        m x'' + b x' + k x = m a + F_es + F_b         (semi-implicit Euler, one step a frame)
                  Cs+ = C0 d/(d - x),  Cs- = C0 d/(d + x)
    force         F_es = 1/2 <V^2> (Cs+/(d - x) - Cs-/(d + x))
                  <V^2> = ((VREF1 - VCMI)^2 + VCMI^2 + (VREF2 - VCMI)^2 + VCMI^2)/4
    Brownian      F_b white, variance 4 k T b fs/2
    converter     Vc[n] = G c[n] VREF1 (Cs+ - Cs- + dC_trim)/Cf1 + Vos + nc[n]
    DAC stage     Vd[n] = G VREF2 (Cs+ + Cs-)/Cf1 + Vos + nd[n]
    trim          dC_trim = Cu (2 code - 31) - ROUND Cu
    int1 (B)      y1[n+1] = p1 y1[n] + g1 (C1 c[n] Vc[n] - C2 b[n] Vd[n] + (C1 + C2)(Vos1 + n1[n]))/Cf3
    int2 (D)      y2[n+1] = p2 y2[n] + g2 (C3 y1[n+1] - C4 b[n] VREF2 + (C3 + C4)(Vos2 + n2[n]))/Cf4
    comparator    b[n+1] = +1 if y2[n+1] > Vcmp, else -1

The finite gain A of each amplifier enters as G = 1/(1 + (1 + Cnode/Cf1)/A) for the charge amplifiers, where Cnode is everything on the summing node, and as p = (1 + 1/A)/D and g = 1/D with D = 1 + (1 + Cin/Cf)/A for the integrators. In calibration the pair replaces the sensor in the converter's charge, the stators park at VSS (so <V^2> = VCMI^2), the DAC charge and int2's own DAC term are off, and C2's sign follows the chop state. The comparator is held cleared in the reset frame and the one after it, as cal_ctrl clears it.

With ideal blocks the loop settles to b = 2(Cs+ - Cs-)/(Cs+ + Cs-), which the tests check at four accelerations. They also check that doubling C1 or swapping the chop sign moves the density by more than 0.1, that a converter offset is chopped away and that a DAC stage offset acts as a gain error.

Parameters
----------

Every parameter is read again at each corner. ``model_params.json`` in the run folder holds the set that a run used.

.. list-table::
   :header-rows: 1

   * - Parameters
     - Source
   * - Cf1, replica, C1 to C4, Cf3, Cf4, trim unit, rounding unit, calibration pair
     - cap_cmim sizes in ``$SIGNOFF_NETLIST`` and the instance values in ``top/readout_core.spice``, with the area capacitance of the corner that the header selects and the kit's edge term
   * - wiring on the summing node
     - the extracted converter stage (every C on ``inn``) and ``cw_mass``; the OTA input is taken as 0.5 pF
   * - VCMI
     - .op of ``benches/model_stage.sp``
   * - open-loop gain of the four amplifiers
     - .ac of ``benches/model_stage.sp``, output over input at 10 Hz, converter and int1 in slot B, DAC stage and int2 in slot D
   * - output noise of the four amplifiers
     - .noise of the same deck, 1 Hz to 1 GHz
   * - charge amplifier offset
     - 12-frame transient of one stage clocked as the DAC stage with no charge (``benches/model_offset.sp``); the converter is the same cell
   * - comparator offset
     - 32-frame transient of the latch with a differential ramp of 48 mV (``benches/model_parts.sp``), 1.5 mV resolution
   * - VREF1, VREF2, temperature
     - the corner's parameters
   * - sensor, pad, damping
     - the specification's figures (500 fF, 3.5 um, 2.5e-8 kg, 5 N/m, 1.5 pF, 9.0e-4 Ns/m)

The int1 and int2 offsets are left at zero because a static run of a symmetric circuit gives none, and the search trims int1's anyway.

Noise estimate
--------------

ngspice has no periodic noise analysis and its devices are silent in a transient, so every noise figure of the model is an estimate from .noise. Each stage's differential output spectrum is fitted from 100 Hz to 1 MHz as W + K/f + L/f^2. The L/f^2 term is leakage onto a summing node integrated without end, and below 100 Hz the static deck's CMFB holds resonate. The reset in every frame removes both in the clocked circuit, so they are dropped. K/f is kept as flicker noise, and what is left above 10 kHz is integrated to 1 GHz as the white variance of one sample. The reset noise kT (Cnode + Creplica)/Cf1^2 is added to each charge amplifier, and 4kT/C for the sampling and transfer of each integrator input pair. The int1 and int2 spectra are referred to their inputs through their noise gain 1 + (Cin + 0.5 pF)/Cf. The model draws seeded white and 1/f sequences (seed 1) of these sizes. The bench refuses a run in which the kit's rppd or rhigh resistor makes less than half of 4kTR in .noise at 1 kHz, since the bias currents' noise would then be missing.

Results
-------

Runs of ``make model CORNER=...`` at commit 61f6ec6, one corner at a time, about 1.5 minutes at tt and ff_hot and 3 minutes at ss_cold. Every figure comes from the model. SNDR, SNR and the noise figures are estimates from .noise.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR in 250 Hz, dB (row: at least 74)
     - 66.9
     - 67.5
     - 68.0
   * - SNR, harmonics left out, dB
     - 72.3
     - 72.2
     - 71.5
   * - HD2, dBc
     - -69.1
     - -70.9
     - -72.3
   * - HD3, dBc (stretch: at most -90)
     - -79.0
     - -76.6
     - -77.8
   * - SNDR and HD3 without noise, dB and dBc
     - 70.2, -90.1
     - 69.4, -88.4
     - 71.1, -93.6
   * - trim code
     - 16
     - 15
     - 15
   * - density at +16 g, fixed sensor, no noise (prediction 0.4483)
     - 0.4534
     - 0.4423
     - 0.4438
   * - int1 swing over the tone, V
     - -0.341 to 0.338
     - -0.310 to 0.306
     - -0.381 to 0.376
   * - int2 swing over the tone, V
     - -0.290 to 0.315
     - -0.267 to 0.268
     - -0.354 to 0.338
   * - amplifier open-loop gain, dB
     - 75.1
     - 76.4
     - 73.8
   * - white noise of one converter sample with reset noise, uV rms
     - 369
     - 305
     - 434
   * - DAC stage flicker at 1 Hz at its output, uV/rtHz
     - 24.5
     - 21.5
     - 30.3
   * - comparator threshold, mV (decisions against it, of 32)
     - 14.6 (3)
     - 2.6 (0)
     - -3.5 (11)
   * - charge amplifier offset, mV
     - 0.03
     - 0.19
     - -0.26

The SNDR row is missed at every corner, for two reasons that the model separates:

- The trim search leaves a constant charge on the summing node of at least one trim unit (2.7 fF from VREF1), because 2 code - 31 is odd once the rounding unit is parked. The loop divides it by Cs+ + Cs-, which grows with x^2, so a residual density offset D0 becomes a second harmonic of about D0 x/(4d) relative to the tone. At 16 g and one unit that is -70 dBc, in the band, and it limits the noiseless SNDR to 69 to 71 dB. With the residual set to zero and no noise the model reads SNDR 90.5 dB and HD3 -90.5 dBc at tt, the latter from the electrostatic force.
- The noise estimate gives an SNR of about 72 dB. Taken one at a time at tt, the flicker noise of int1 (not chopped, 14 uV/rtHz at 1 Hz at its output) and of the DAC stage each limit it to 77 dB, the converter's white noise to 79 dB, its chopped flicker to 80 dB, and kT/C, reset noise and the Brownian noise together to 82 dB.

int1 swings past the 0.35 V planned at ff_hot. The comparator ramp of these runs showed that the latch did not decide by its input alone: with the input held at -20 mV and then +20 mV for eight frames each, in a copy of ``benches/model_parts.sp`` at tt (not kept), xn fell in every frame, so Q stayed high for both signs. The latch was mended in commit 77e88f6 (``doc/failures/comparator_memory.rst``), and the ramp now runs with 0.25 ns steps. With that commit, ``signoff sim signoff/readout.toml model`` read comparator thresholds of -4.95, -0.45 and 1.05 mV at tt, ss_cold and ff_hot (2, 0 and 0 decisions against them), trim code 15 at every corner, SNDR 67.7, 67.8 and 68.1 dB, HD3 -78.2, -77.2 and -76.8 dBc, and a density error at +16 g of -0.0053, -0.0060 and -0.0045.

After the supply-rejection fix of commit ef31168 (the input pair's well on its tail, three quarters of each sink mirrored from vbn), the model bench in the CI rehearsal of commit fa24af4 read, at tt, ss_cold and ff_hot: SNDR 67.8, 67.4 and 67.8 dB, SNR 72.0, 72.6 and 71.3 dB, HD2 -71.2, -70.1 and -72.2 dBc, HD3 -79.4, -77.3 and -79.4 dBc, trim code 15 at every corner, amplifier gain 74.8, 76.3 and 72.2 dB, white noise of one converter sample with reset noise 371, 306 and 441 uV rms, and DAC stage flicker at 1 Hz of 24.4, 20.7 and 28.4 uV/rtHz. The table above predates that fix.

Comparison with the transistors
-------------------------------

``model.density.density(params, code, accel)`` returns the density that ``meas/conv.py`` would read from the model: the bits of frames 34 to 161 after the reset that follows done, corrected by int1's change over them divided by 128 times C2/Cf3 times the DAC stage output. It takes the transistor bench's own sensor, fixed plates without force and without noise. From the shell, ``python3 -m model.density --params model_params.json --trim 16 --accel 16`` prints ``model_density`` and the prediction. conv_p16 calls it after the transistor run (``model/agree.py`` in its post), with block runs at the same corner and the trim code that the transistor search reached, and prints ``model_error``, the model's density less the transistor density. CI cuts conv_p16 before it gets there, so the model_agreement row stays open.

With the tt parameters of the run above and trim code 16, ``python3 -m model.density`` reads -0.4430 at -16 g and +0.0055 at 0 g. The transistor runs listed in the README read -0.4448 (conv_m16, commit aa0f0dd), -0.4432 (conv_forced, commit 7a6ec99) and +0.0055 (conv_zero, commit aa0f0dd), all with code 16. These are not the row's comparison, which is at +16 g within one run.

Limits
------

- Mismatch is not modelled, so the offsets are systematic only and the search always ends on code 15 or 16.
- Settling, slew and clipping of the amplifiers are not modelled. The integrators never clip in the model.
- The comparator is a threshold without noise or memory. With the mended latch its ramp still gives two decisions against the threshold at tt, which is about 2 mV of resolution.
- The trim search runs on the model's own offsets, so its code is not the transistor run's.
