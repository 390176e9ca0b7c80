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

The converter and DAC stages are simulated from the drawn converter stage (`charge_amp`), extracted with capacitance only and with its parallel fingers merged (`doc/layout.rst`); every other block from its schematic. Nothing here is signed off: the verdict is `SIGNOFF OPEN` while `signoff/pending` lists unmet rows. Unless a row says otherwise, the run is the CI rehearsal of commit 605b3d3 (`bash .ci/run` in a fresh clone with the shared documents beside it and an empty HOME, on a machine running five to seven other simulations). After that rehearsal, three stage benches were changed (see the rows that name a later commit) and rerun whole with `signoff sim` at their commits.

| figure | value | run |
|---|---|---|
| converter stage phase margin, lower of the amplifying and holding states, 3 corners x 3 temperatures | 74.9 to 79.5 deg (row: at least 60) | stage_ac at commit 8b5a126 |
| charge amplifier open-loop gain, same 9 runs | 71.3 to 77.5 dB (project row: at least 60) | stage_ac at commit 8b5a126 |
| converter stage settling to 0.1% at +16 g, 9 runs | 79.6 to 97.3 ns at tt, 101.0 to 167.0 ns at ss_cold (worst at -40 C), 67.6 to 77.1 ns at ff_hot (row: at most 200) | stage_step at commit ac705a0 |
| supply rejection, 20 mV VDD step, 8 samples a corner | -27.2 to 64.1 uV at tt, -111.3 to 170.4 uV at ss_cold, -101.1 to -64.5 uV at ff_hot, every sample finished (row: within 200 uV) | stage_psr at commit 37a71ab |
| offset before trim, share of the trim half-range | 0.012 to 0.043 at tt (8 samples); 0.015 to 0.332 at ss_cold (7 samples; sample 2 reads 0.332, its code-0 ramp half as steep as the others', not explained; sample 5 stopped on a time step too small); 0.007 to 0.040 at ff_hot (8 samples); row: at most 0.8 | offset |
| int1's step per frame at +16 g, feedback off, CHOP low / high | 71.50 / 71.55 mV at tt, 67.21 / 67.23 mV at ss_cold, 76.41 / 76.50 mV at ff_hot (planned 70.8) | sign |
| non-overlap between slots at half supply, core's own loads | 2.06 ns at tt, 2.60 ns at ss_cold, 1.75 ns at ff_hot (project row: at least 5; pending) | sign |
| int1 and int2 loop phase margin | 87.2 and 78.8 deg at tt, 93.5 and 84.3 deg at ss_cold, 83.2 and 76.1 deg at ff_hot | loops |
| int1 open-loop gain in its integrating slot | 75.1 dB at tt, 76.4 dB at ss_cold, 73.8 dB at ff_hot (project row: at least 70) | loops |
| worst CMFB loop phase margin | 76.1 deg at tt, 72.7 deg at ss_cold, 78.2 deg at ff_hot | loops |
| bias start-up, worst of two ramps | 4.92 us at tt, 3.92 us at ss_cold, 5.08 us at ff_hot (row: at most 20); bias units 12.9, 7.9 and 19.0 uA | startup |
| co-simulated search through the bridges and kit buffers | code 10, done 187 frames after release, at every corner | cosim |
| logic bench | 0 failures | logic_tb |
| drawn converter stage | 44,960 um2, 1,135 fF of wiring, DRC clean, LVS match, planted layout fault caught by LVS; amplifying-state phase margin of the cell alone 76.1, 76.3 and 75.6 deg at tt, ss_cold and ff_hot (project row amp_pm, at least 60); `SIGNOFF PASS` | `signoff run signoff/charge_amp.toml` |
| behavioural model, SNDR in 250 Hz of a 16 g tone (2^17 frames, noise estimated from .noise) | 66.9 dB at tt, 67.5 dB at ss_cold, 68.0 dB at ff_hot (row: at least 74; pending), with HD2 near -70 dBc from the trim residual and SNR near 72 dB; HD3 -79.0, -76.6 and -77.8 dBc (stretch: at most -90) (Behavioural model, Results) | `make model` at commit 61f6ec6 |
| conversion, power, calibration | no row figure in CI: these runs take two hours or more and CI cuts them after 1 minute. Outside CI, the conversion rows at 0 g and -16 g are met at tt with the search on the drawn stage (below) | `signoff/pending` |

Full runs outside CI (`make sim`, `make cal`, or `signoff sim ... -D budget=signoff/budget-full.toml`):

| run | deck settings | result |
|---|---|---|
| conv_p16 at ss_cold, commit a7b8e4d (gap delay of six long-channel stages, fixture breakpoints only) | 0.1 nA | stopped on a time step too small at 35.29 us, 10.3 ns after a rising clock edge, where the gap ends and the slot's switches close (`doc/failures/conversion_stops.rst`) |
| conv_p16 at tt, commit cdb073c (same circuit as a7b8e4d) | 0.1 nA, fixture breakpoints only | stopped on a time step too small at 40.41 us, 7.73 ns after a rising clock edge, where the gap ends at tt |
| cal at tt and at ff_hot, draw 1, commit cdb073c | same | at tt sample 1 stopped at 33.58 us, 7.86 ns after a rising edge, and sample 2 at 112.68 us, 9.10 ns after one; at ff_hot sample 1 stopped at 0.733 us, 0.70 ns after a falling edge, during the reset |
| cal at ff_hot, draw 1, sample 2, commit cdb073c (the comparator before commit 77e88f6) | 0.1 nA, fixture breakpoints only | finished all 251 frames: search done 187 frames after release (row: at most 192) on code 15, offset before trim +0.002 g, after trim -0.181 g (row: within 0.3 g), with a +16 g ramp of 74.7 mV a frame; 2,571 iterations and 539 points a frame. The first calibration run to give a residual |
| cal at ss_cold, draw 1, sample 1, commit 12bad30 with `benches/slot_edges.inc` (as in 2fdb2f0; the comparator before commit 77e88f6) | 0.1 nA, breakpoints through the slot start and falling edges | finished all 251 frames: search done 187 frames after release on code 16, offset before trim -0.243 g, after trim -0.060 g (rows: at most 192 frames, within 0.3 g), +16 g ramp 66.1 mV a frame; 3,908 iterations and 1,067 points a frame, 30.4 s of analysis a frame. Sample 2 was stopped by hand to free a core |
| cal at ff_hot, draw 1, sample 1, and conv_p16 at ss_cold, commit 8badd61 with `benches/slot_edges.inc` (as in 2fdb2f0) | 0.1 nA, breakpoints through the slot start and falling edges | the calibration sample stopped at 83.38 us, 7.18 ns after a rising edge; conv_p16 at ss_cold ran 79 minutes of CPU, past the 35.29 us stop of a7b8e4d, and was stopped by hand for CI |
| cal at ss_cold, draw 1, commit a7b8e4d | 0.1 nA | sample 1 stopped on a time step too small at 43.59 us, 10.8 ns after a rising clock edge, again where the gap ends; sample 2 was cut short by a machine restart |
| conv_p16 at ss_cold, commit 823d9d6 (stator switches' wells on VREF1, first gap delay, breakpoints 2 to 5 ns after rising edges and through 2 ns after falling edges) | 0.1 nA | stopped at 65.80 us, 5.3 ns after a rising edge |
| cal at ss_cold, draw 1, commit 823d9d6 | same | sample 2 stopped at 21.25 us, 7.4 ns after a falling edge; sample 1 was stopped by hand for the run of a7b8e4d |
| conv_zero at tt, commit aa0f0dd (drawn stage, clkgen wire loads) | 0.1 nA, breakpoints through the slot gap | finished, 366 frames with the search: density +0.0055 against 0 (row: within 0.02, met), trim code 16, mean power 0.730 mW, int1 -0.242 to 0.245 V, int2 -0.193 to 0.191 V; 2,702 iterations and 718 points a frame |
| conv_m16 at tt, commit aa0f0dd | same | finished: density -0.4448 against -0.4483 predicted, error +0.0035 (row: within 0.02, met), trim code 16, mean power 0.730 mW, int1 -0.335 to 0.201 V, int2 -0.289 to 0.178 V; 2,704 iterations and 718 points a frame |
| conv_p16 at tt, commit aa0f0dd | same | stopped by hand after 107 minutes of CPU, with no time-step stop, so that the other two could finish in time |
| cal at tt, draw 1, both samples, commit aa0f0dd | same | the whole 241 us run finished; both searches ended 187 frames after release (row: at most 192), on codes 14 and 16. The measurement then refused both records, because the bench changed TMODE on the last sample of the pair's ramp (`doc/failures/cal_tmode_window.rst`, fixed in commit 22c5950, not rerun), so there is no residual figure |
| conv_p16 at ss_cold, commit aa0f0dd | same | stopped on a time step too small at 54.45 us, 2.6 ns after a falling clock edge |
| conv_p16 at ff_hot, commit aa0f0dd | same | stopped by hand after 53 minutes of CPU to free the machine |
| conv_zero, conv_m16, conv_p16 at tt, commit 7f5d3f0 | device currents to 1 pA | stopped at 58.7, 52.1 and 66.5 us |
| conv_p16 and conv_zero at tt, commit a8f6052 | device currents to 0.1 nA | stopped at 84.1 and 114.4 us |
| conv_m16 at tt, commit a8f6052 | device currents to 0.1 nA | search done at 182.5 us with trim code 16; stopped at 266.0 us, 84 frames into conversion. The bitstream mean over frames 33 to 83 after DONE was -0.451 against -0.448 predicted (read from the partial record with `meas/frames.py`; not the row's measure) |
| conv_forced at tt, commit 7a6ec99 (`make forced`) | 0.1 nA, breakpoints through the slot gap | finished: density -0.4432 against -0.4483 predicted at -16 g, error +0.0051; 2,794 iterations and 718 points a frame |
| conv_forced at ss_cold, commit 7a6ec99 | same | all 170 frames ran, but the measurement refused the record: BS read 0.54 V in the middle of slot C of frame 153, neither low nor high. Not explained yet |
| conv_forced at ff_hot, commit 7a6ec99 | same | finished: density -0.4437 against -0.4483 predicted at -16 g, error +0.0046 |
| conv_zero, conv_m16, conv_p16 at tt with an 8 ns slot gap (commit 462109c, not kept) | same | stopped at 31.9, 10.4 and 24.8 us (`doc/failures/conversion_stops.rst`) |

## Commands

The project needs the sign-off command `signoff` on the machine, with ngspice, Icarus Verilog, Verilator and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.

- `make sim CORNER=tt` runs the whole circuit at +16 g (conv_p16): power-up, the trim search, then conversion. It prints the density, the prediction, the error, the mean power, the trim code, the integrator swings and the CPU cost per frame.
- `make test` runs the measurement tests, builds the co-simulation library from the RTL, draws and extracts the converter stage, and runs `signoff run` on `signoff/charge_amp.toml` (the drawn stage alone) and on `signoff/readout.toml` side by side, printing the drawn stage's report after the readout's.

`make model CORNER=...` runs the behavioural model's own block runs at that corner (.op, .ac and .noise of the amplifiers, short transients of the comparator and a charge amplifier, capacitors from the netlist), the trim search, and a 2^17-frame record of a 16 g tone, and prints SNDR and HD3 with the integrator swings and the block figures. `make layout` draws the converter stage (`charge_amp`, the DAC stage is the same cell) with its KLayout script and runs the kit's DRC deck, and `make pex` runs LVS and the capacitance-only extraction and merges the extracted fingers into the netlist that the readout's benches simulate (`doc/layout.rst`). `make cal CORNER=ff_hot SEED=3` runs the calibration bench on the two mismatch samples of draw 3 (any positive seed), `make forced CORNER=...` runs the core converting at -16 g with the logic levels forced (trim code 16, no search), `make crossings` runs each block's shortest bench at four crossings of the supply, temperature and process ranges (`doc/crossings.rst`), `make frames CORNER=...` times ten whole-circuit frames, `make sign CORNER=...` prints int1's step in each chop state, `make logic` runs the logic bench, the reset test and the stock OpenROAD flow of cal_ctrl (`doc/logic.rst`), `make datasheet` remakes the datasheet's tables and plots from the latest `make test` (`doc/datasheet.rst`), and `make vth` measures the sg13_lv threshold at ss_cold. A corner or seed that does not exist stops with a one-line error before any simulation starts.

## Simulation cost

Every whole-circuit bench prints its analysis seconds, Newton iterations and accepted time points per frame from ngspice's own counts (`meas/cost.py` reads `rusage all`). The budget is 6 s a frame on one idle core, and it is not met (`frame_budget` in `signoff/pending`, attempts in `doc/failures/frame_cost.rst`).

| run | tt | ss_cold | ff_hot |
|---|---|---|---|
| offset, 20 frames a sample with the breakpoints of `edges.inc`, CI rehearsal of 605b3d3 | 2,683 to 2,800 iterations, 732 to 750 points, 37 to 39 s | 2,832 to 2,899, 720 to 735, 38 to 40 s | 2,606 to 2,672, 706 to 717, 35 to 38 s |
| sign, 9.2 frames, same run | 2,561 iterations, 590 points, 35.1 s | 2,560, 576, 32.6 s | 2,345, 559, 34.8 s |
| offset without `edges.inc`, CI rehearsal of 1c5648e (schematic stage, no clkgen wire loads) | 2,304 to 2,430 iterations, 519 to 534 points, 24 to 27 s | 2,356 to 2,414, 501 to 513, 27 to 29 s | 2,340 to 2,536, 501 to 506, 28 to 33 s |
| sign with `benches/edges.inc` included (a scratch copy of the deck at commit 7a6ec99) | 2,909 iterations, 780 points | | |
| first cut, conv_p16 deck of commit 44a0a3e cut to 10.5 frames, idle machine | 5,672 iterations, 1,378 points, 43.5 s | | |

The seconds a frame are ngspice's "Total analysis time", which on this machine follows wall time, not CPU: conv_zero at tt reported 11,416 s while `ps` counted about 7,800 s of CPU for it on a machine shared with up to 18 runs. They equal CPU only on an idle core. The Newton iterations a frame do not depend on the load, and they are the figure to compare.

The transient settings of the whole-circuit decks are KLU, `set xtrtol=7` where XSPICE devices are present (they lower trtol to 1 otherwise), trapezoidal integration at reltol 2e-3 with chgtol 1e-15, device currents converging to 0.1 nA, a 30 ns step cap, breakpoints every 2 ns through the power-up ramp and every 0.25 ns through the first 2 ns of each rising clock edge (`benches/fixture.inc`). The long runs (conversion, calibration, `conv_forced`, `frames10`) also take `benches/slot_edges.inc`: breakpoints every 0.25 ns from 5 to 11.75 ns after each rising edge, where the slot gap ends and every slot's switches close at once, and through the first 2 ns of each falling edge. Without them runs at tt and ss_cold stopped at the slot start; with them the stops come later but still come (`doc/failures/conversion_stops.rst`). `offset` takes only the fixture's breakpoints, because the slot-start window costs about 45% more iterations a frame; four of its samples at ff_hot finished without it, and one took a single frame's step with the wrong sign. Whole-circuit figures can therefore hold such a step. `stage_step` and `stage_psr` take breakpoints through the first 2 ns of both clock edges.

At this cost the 348-frame conversion runs and the 247-frame calibration run take two hours or more each, so CI cuts them after 1 minute (`signoff/budget-ci.toml`) and their rows stay in `signoff/pending`; `make sim`, `make cal` and `make forced` raise the time-out with `signoff/budget-full.toml`. Every other bench runs whole in CI. The CI rehearsal of 605b3d3 took 6,228 s of wall time and 28,316 s of CPU on 8 cores, with five to seven other simulations sharing the machine; The project's CI took 3,661 s for commit 24527fe, whose benches had used 24,520 s of CPU in the rehearsal of 1c5648e. Scaled by CPU, this commit's CI would take about 71 minutes, before the breakpoints added to `stage_step` and `stage_psr` after the rehearsal; that is an estimate, not a measured run.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE |
| `top/readout_core.spice` | the core: leaf blocks, the kit buffers that carry the logic in, wire loads |
| `rtl/cal_ctrl.sv` | trim search and test modes |
| `benches/` | ngspice decks and the logic bench |
| `meas/` | measurements run after each deck (density, slopes, settling) |
| `model/` | the frame-equation model, its block runs and the model bench |
| `tests/` | tests of the measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the sign-off configuration with four more corners, for `make crossings` outside CI |
| `layout/` | the converter stage's layout script, its PNG renderer and the finger merge for simulation |
| `doc/` | design review, failure notes, the threshold measurement, the layout |
