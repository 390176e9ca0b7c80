# oversampled-cap-readout

A ratiometric, charge-balanced capacitive readout for the accelerometer die of an inertial sensor hub, in IHP SG13G2 at 1.2 V. The proof mass is the summing node of two charge amplifiers. One takes the sense-capacitor difference against VREF1 = 600 mV, the other takes their sum against VREF2 = 300 mV, and a second-order switched-capacitor loop balances the two charges. The 1.024 MHz bitstream density is 2(Cs+ - Cs-)/(Cs+ + Cs-), which is ±0.449 at ±16 g. A successive-approximation search in SystemVerilog trims the offset with a 5-bit cap_cmim array at reset release.

```
 VREF1 VREF2                                                   CLK 4.096 MHz
   |     |                                                         |
 +-------------+ STP, STN                                      +--------+ slots A-D, CHOP, FRAME
 | sense_drive |---------> sensor (Cs+, Cs-, 1.5 pF pads)      | clkgen |-----> every block
 +-------------+                |MASS                          +--------+
 | cal_pair    |----------------+                                   |
 | trim_dac    |----------------+                                   v
 +-------------+          +-----+------+                       +----------+
                          |            |                       | cal_ctrl | trim, round, cal,
                   +------------+ +------------+               | (SV)     | fb_en, int_rst, done
                   | charge_amp | | charge_amp |               +----------+
                   | converter  | | DAC stage  |                    ^ BS
                   +------------+ +------------+                    |
                          | C1 (x CHOP)   | C2 (x bit)              |
                          v               v                         |
                        +------------------+   +--------+   +-----------+
                        | sc_int  int1     |-->| sc_int |-->| strongarm |--> BS
                        +------------------+   | int2   |   +-----------+
                                               +--------+
 bias_gen: constant-gm currents, VCMI = 0.25 V and VCMO = VDD/2, buffered
```

## Results

Every figure below is from the schematic (no block is drawn yet). Nothing here is signed off: the sign-off verdict is `SIGNOFF OPEN` while `signoff/pending` lists unmet rows.

| figure | value | run |
|---|---|---|
| logic bench failures | 0 of 49,393 checks, 2,133 searches, worst residual 0.5 step | `signoff sim signoff/readout.toml logic_tb` |
| bias start-up, worst of two ramps | 1.35 us (tt), 1.04 us (ss_cold), 1.80 us (ff_hot) against 20 us | `signoff sim signoff/readout.toml startup` at each corner |
| first-order loop balance at +16 g, logic forced | int1 moved +0.216 V a frame with the bit low and -0.084 V with it high, so u/s = 0.066/0.150 = 0.44 against 0.448 | a 22 us ngspice run at tt of the committed cells with the logic levels forced, the stimulus of `benches/loop_forced.sp` except that it started from an operating point, released RST_N after 2 frames and had a 1 pF clock pin |
| converter stage phase margin, 3 corners x 3 temperatures | 85.1 to 94.2 deg (row: at least 60) | `signoff run` in a fresh clone of f28879e |
| converter stage settling to 0.1% | 106 to 163 ns at -40 and 27 C; 240 ns at 85 C (row: at most 200); two runs stopped | same run |
| supply rejection, 8 samples at each corner | -1085 to +324 uV (row: within 200 uV) | same run |
| int1 and int2 loop phase margin | 96.7 to 100.3 deg and 93.7 to 142.1 deg | same run |
| worst CMFB loop phase margin | 82.0 deg at tt and ff_hot, 24.9 deg at ss_cold (row: at least 60) | same run |
| bias start-up in the same run | 1.03 to 1.80 us | same run |
| conversion, calibration, offset rows | no figure: the runs are capped in CI and no full run has finished | see `signoff/pending` |

## Commands

The project needs the sign-off command `signoff` on the machine, with ngspice, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

- `make sim CORNER=tt` runs the whole circuit at +16 g (conv_p16) and prints the density, the prediction, the error, the mean power, the trim code and the integrator swings.
- `make test` runs the measurement tests, builds the co-simulation library from the RTL and runs `signoff run signoff/readout.toml`.

`make cal CORNER=ff_hot SEED=3` runs the calibration bench on the two mismatch samples of one draw, `make logic` runs the logic bench, and `make vth` measures the sg13_lv threshold at ss_cold. A corner or seed that does not exist stops with a one-line error naming the valid ones.

## Simulation cost

The plan assumed 2 s of CPU a frame. A whole-circuit frame costs far more:

| run (ngspice alone, one thread, trapezoidal, reltol 2e-3, chgtol 1e-15) | CPU | per frame |
|---|---|---|
| tt: the core with the logic levels forced, 2 frames of reset and 20 frames, default step | 350 s | about 17 s |
| ss_cold: `benches/conv_p16.sp` with cal_ctrl, power-up and 10 frames, step capped at 2 ns | 525 s | about 50 s |

The kit's PSP models cost about 12 to 16 us per device evaluation on this machine (measured on inverter chains of 20 and 80 devices), and the core holds about 620 MOS devices, so one Newton iteration costs about 9 ms. A conversion run of 348 frames costs about 100 CPU minutes at tt. That is far over the CI budget of the plan, so the whole-circuit benches are capped in CI and their rows stay in `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE |
| `top/readout_core.spice` | the core: leaf blocks, the kit buffers that carry the logic in, wire loads |
| `rtl/cal_ctrl.sv` | trim search and test modes |
| `benches/` | ngspice decks and the logic bench |
| `meas/` | measurements run after each deck (density, slopes, settling) |
| `tests/` | tests of the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, failure notes, the threshold measurement |
