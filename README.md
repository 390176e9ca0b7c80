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

Every figure below is from the schematic; no block is drawn yet. Nothing here is signed off: the verdict is `SIGNOFF OPEN` while `signoff/pending` lists unmet rows.

| figure | value | run |
|---|---|---|
| converter stage phase margin, lower of the amplifying and holding states, 3 corners x 3 temperatures | 77.8 to 82.2 deg (row: at least 60) | stage_ac, run in a fresh clone of 1ba5233 (`bash .ci/run`, figures read before its stage_psr runs at ff_hot and its loops, startup, sign and cosim runs had finished) |
| charge amplifier open-loop gain, same 9 runs | 70.8 to 77.5 dB (project row: at least 60) | same |
| converter stage settling to 0.1% at +16 g | 64 to 167 ns in 8 of 9 runs (row: at most 200); ff_hot at -40 C stopped on a time step too small at 0.489 us | stage_step, same run |
| supply rejection, 20 mV VDD step, 8 samples | 18.6 to 66.2 uV at tt, -49.7 to 145.1 uV at ss_cold (row: within 200 uV); ff_hot had not finished | stage_psr, same run |
| offset before trim, share of the trim half-range | 0.010 to 0.042 (tt, 8 samples), 0.014 to 0.048 (ss_cold, 4 of 8 samples; 4 stopped on a time step too small), 0.004 to 0.276 (ff_hot, 8 samples); row: at most 0.8 | offset, same run |
| int1's step per frame at +16 g, feedback off, CHOP low / high | 71.73 / 71.74 mV at tt, 67.43 / 67.39 mV at ss_cold, 76.63 / 76.72 mV at ff_hot (planned 70.8) | `signoff sim signoff/readout.toml sign`, tt and ss_cold at commit 1ba5233, ff_hot at ceaf606 |
| int1 and int2 loop phase margin, open-loop gain | 87.2 and 78.8 deg, 75.1 and 75.0 dB at tt | `signoff sim signoff/readout.toml loops --corner tt` at commit 74c3a57 |
| the same at ss_cold and ff_hot | 93.5 and 84.3 deg, 76.4 dB (ss_cold); 83.2 and 76.1 deg, 73.8 dB int1 (ff_hot) | `signoff sim signoff/readout.toml loops` at commit ceaf606 |
| worst CMFB loop phase margin | 76.1 deg at tt (74c3a57), 72.7 deg at ss_cold and 78.2 deg at ff_hot (ceaf606) | same runs |
| bias start-up, worst of two ramps | 4.92 us at tt (74c3a57), 3.92 us at ss_cold and 5.08 us at ff_hot (ceaf606); row: at most 20 | `signoff sim signoff/readout.toml startup` at each corner |
| co-simulated search through the bridges and kit buffers | code 10, done 187 frames after release, at every corner | `signoff sim signoff/readout.toml cosim`, tt at commit dcef1b7, ss_cold and ff_hot at ceaf606 |
| logic bench | 0 failures in 465,416 checks over 2,133 searches, worst residual 0.5 step | `iverilog` and `vvp` of `benches/cal_ctrl_tb.sv` at commit dcef1b7 |
| conversion, power, calibration | no figure: the 348-frame runs at tt stopped on a time step too small in conversion (244.0 and 249.9 us), and CI cuts these benches after 3 minutes | see `signoff/pending` |

## Commands

The project needs the sign-off command `signoff` on the machine, with ngspice, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

- `make sim CORNER=tt` runs the whole circuit at +16 g (conv_p16): power-up, the trim search, then conversion. It prints the density, the prediction, the error, the mean power, the trim code, the integrator swings and the CPU cost per frame.
- `make test` runs the measurement tests, builds the co-simulation library from the RTL and runs `signoff run signoff/readout.toml`.

`make cal CORNER=ff_hot SEED=3` runs the calibration bench on the two mismatch samples of draw 3 (any positive seed), `make frames CORNER=...` times ten whole-circuit frames, `make sign CORNER=...` prints int1's step in each chop state, `make logic` runs the logic bench, and `make vth` measures the sg13_lv threshold at ss_cold. A corner or seed that does not exist stops with a one-line error before any simulation starts.

## Simulation cost

Every whole-circuit bench prints its CPU seconds, Newton iterations and accepted time points per frame from ngspice's own counts (`meas/cost.py` reads `rusage all`). The budget is 6 s a frame on one idle core.

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| frames10 (`make frames`), commit 1d763c7, six other runs on the machine | 24.9 s, 2,476 iterations, 449 points | 23.1 s, 2,267, 395 | 24.5 s, 2,374, 439 |
| offset, 28 frames a sample, run in a fresh clone of 1ba5233 (`bash .ci/run`, figures read before its stage_psr runs at ff_hot and its loops, startup, sign and cosim runs had finished); eight to thirteen runs on 8 cores | 37 to 49 s, 2,313 to 2,449 iterations | 22 to 23 s, 2,351 to 2,379 (4 samples) | 20 to 26 s, 2,257 to 2,593 |
| first cut, conv_p16 deck of commit 44a0a3e cut to 10.5 frames, idle machine | 43.5 s, 5,672 iterations, 1,378 points | | |

CPU seconds a frame depend on how many runs share the machine; the Newton iterations a frame do not, and they are the figure to compare.

The transient settings of the whole-circuit decks are KLU, `set xtrtol=7` where XSPICE devices are present (they lower trtol to 1 otherwise), trapezoidal integration at reltol 2e-3 with chgtol 1e-15, a 30 ns step cap, breakpoints every 2 ns through the power-up ramp and every 0.25 ns through the first 2 ns of each rising clock edge. The attempts and their figures are in `doc/failures/frame_cost.rst`.

At this cost the 348-frame conversion runs and the 247-frame calibration run take over two hours each, so CI cuts them after 3 minutes (`signoff/budget-ci.toml`) and their rows stay in `signoff/pending`; `make sim` and `make cal` raise the time-out with `signoff/budget-full.toml`. Every other bench runs whole in CI. `.ci/run` prints its wall time and total CPU at the end. The one rehearsal of CI so far (a fresh clone of 1ba5233, with conv and cal cut after 10 minutes, on a machine shared with up to five other runs) had not finished after 100 minutes, with its ff_hot stage_psr samples and the loops, startup, sign and cosim benches still to run, so no CI wall time is recorded yet; the offset bench (24 samples) and stage_psr (24 samples) take most of it.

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
