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

The converter and DAC stages are simulated from the drawn converter stage (`charge_amp`), extracted with capacitance only and with its parallel fingers merged (`doc/layout.rst`); every other block from its schematic. signoff's table says "on the schematic" for the stage rows too, because their benches hold schematic blocks beside the extracted stage. The model's figures come from the behavioural model (`doc/model.rst`), with its parameters from block runs at the same corner. Nothing here is signed off: the verdict is `SIGNOFF OPEN` while `signoff/pending` lists unmet rows. Unless a row says otherwise, the run is the CI rehearsal of commit ef31168 (`bash .ci/run` in a fresh clone with the shared documents beside it and an empty HOME, on an otherwise idle machine with 8 cores). The datasheet's tables (`doc/datasheet.rst`) are made from the same run.

| figure | value | source and run |
|---|---|---|
| converter stage phase margin, lower of the amplifying and holding states, 3 corners x 3 temperatures | 76.5 to 77.3 deg at tt, 78.2 to 79.3 deg at ss_cold, 74.8 to 75.5 deg at ff_hot (row: at least 60) | extracted stage, stage_ac |
| charge amplifier open-loop gain, same 9 runs | 72.0 to 77.0 dB at tt, 71.1 to 76.2 dB at ss_cold, 72.2 to 77.5 dB at ff_hot (project row: at least 60) | extracted stage, stage_ac |
| converter stage settling to 0.1% at +16 g, 9 runs | 76.6 to 80.5 ns at tt, 98.6 to 110.3 ns at ss_cold (worst at -40 C), 58.7 to 60.6 ns at ff_hot (row: at most 200) | extracted stage, stage_step |
| supply rejection, 20 mV VDD step 6 ns before slot B, read at the end of slot B in four frames, 8 samples a corner | -17.7 to 42.8 uV at tt, -71.3 to 149.9 uV at ss_cold, -143.8 to -113.6 uV at ff_hot (row: within 200 uV) | extracted stage, stage_psr |
| supply rejection, 20 mV VDD step 100 ns into slot B and back in the next frame's slot D, read where C1 lets go of the output in both frames, 8 samples a corner | -69.9 to -30.6 uV at tt, -117.5 to 63.2 uV at ss_cold, -103.8 to -19.8 uV at ff_hot (project row: within 200 uV; `doc/failures/psr_step_in_slot.rst`) | extracted stage, stage_psr |
| offset before trim, share of the trim half-range, 8 samples a corner | 0.004 to 0.062 over 23 samples (row: at most 0.8); ff_hot sample 6 gave no value, stopping on a time step too small 0.7 ns after a falling clock edge (`signoff/pending`) | schematic, offset |
| int1's step per frame at +16 g, feedback off, CHOP low / high | 71.51 / 71.53 mV at tt, 67.24 / 67.26 mV at ss_cold, 76.33 / 76.42 mV at ff_hot (planned 70.8; project rows 35 to 110) | schematic, sign |
| non-overlap between slots at half supply, core's own loads | 6.87 ns at tt, 9.21 ns at ss_cold, 5.26 ns at ff_hot (project row: at least 5) | schematic, sign |
| int1 and int2 loop phase margin | 87.1 and 78.8 deg at tt, 93.3 and 84.5 deg at ss_cold, 83.3 and 76.8 deg at ff_hot | schematic, loops |
| int1 open-loop gain in its integrating slot | 74.8 dB at tt, 76.3 dB at ss_cold, 72.1 dB at ff_hot (project row: at least 70) | schematic, loops |
| worst CMFB loop phase margin | 81.9 deg at tt, 78.1 deg at ss_cold, 84.0 deg at ff_hot | schematic, loops |
| bias start-up, worst of two ramps | 4.92 us at tt, 3.92 us at ss_cold, 5.08 us at ff_hot (row: at most 20) | schematic, startup |
| co-simulated search through the bridges and kit buffers | code 10, done 187 frames after release, at every corner | schematic, cosim |
| logic bench, reset test, flow | 0 failures; 0 unknown outputs after reset; 0 routing violations, setup slack 22.835 ns at the slow corner and hold slack 0.099 ns at the fast corner, each with a 5% derate (`doc/logic.rst`) | RTL and flow, logic_tb, logic_reset, logic_flow |
| behavioural model, SNDR in 250 Hz of a 16 g tone (2^17 frames, noise estimated from .noise) | 67.8 dB at tt, 67.4 dB at ss_cold, 67.8 dB at ff_hot (row: at least 74; pending), with HD2 of -70.1 to -72.2 dBc from the trim residual and SNR of 71.3 to 72.6 dB; HD3 -79.4, -77.3 and -79.4 dBc (stretch: at most -90) | model |
| model density at +16 g less the prediction, after the model's own search | -0.0053 at tt, -0.0060 at ss_cold, -0.0045 at ff_hot (project row: within 0.02) | model |
| comparator threshold from the model's 48 mV ramp | -4.95 mV at tt, -0.45 mV at ss_cold, 1.05 mV at ff_hot (project row: within 8 mV) | schematic block run, model bench |
| planted faults | all three of the readout's caught (search keeps the wrong bit: logic_bench; C1's chop sign swapped: loop_sign_chop_low; C2 halved: model_conversion_p16), and the drawn stage's crossed gate caught by LVS | `signoff run`, faults |
| drawn converter stage | 45,181 um2, 1,121 fF of wiring, DRC clean, LVS match; amplifying-state phase margin of the cell alone 76.1, 76.3 and 75.6 deg at tt, ss_cold and ff_hot (project row amp_pm, at least 60); `SIGNOFF PASS` | extracted stage, `signoff run signoff/charge_amp.toml` |
| conversion, power, calibration | no row figure in CI: these runs take two hours or more and CI stops them at a 1-minute time-out (3 minutes as signoff ran it in the rehearsal). Outside CI, all three conversion rows and power are met at tt with the search on the drawn stage, and two calibration samples (ss_cold and ff_hot) met both calibration rows (below) | `signoff/pending` |

Full runs outside CI (`make sim`, `make cal`, or `signoff sim ... -D budget=signoff/budget-full.toml`):

| run | deck settings | result |
|---|---|---|
| conv_p16 at ss_cold, commit a7b8e4d (gap delay of six long-channel stages, fixture breakpoints only) | 0.1 nA | stopped on a time step too small at 35.29 us, 10.3 ns after a rising clock edge, where the gap ends and the slot's switches close (`doc/failures/conversion_stops.rst`) |
| conv_p16 at tt, commit cdb073c (same circuit as a7b8e4d) | 0.1 nA, fixture breakpoints only | stopped on a time step too small at 40.41 us, 7.73 ns after a rising clock edge, where the gap ends at tt |
| cal at tt and at ff_hot, draw 1, commit cdb073c | same | at tt sample 1 stopped at 33.58 us, 7.86 ns after a rising edge, and sample 2 at 112.68 us, 9.10 ns after one; at ff_hot sample 1 stopped at 0.733 us, 0.70 ns after a falling edge, during the reset |
| cal at ff_hot, draw 1, sample 2, commit cdb073c (the comparator before commit 77e88f6) | 0.1 nA, fixture breakpoints only | finished all 251 frames: search done 187 frames after release (row: at most 192) on code 15, offset before trim +0.002 g, after trim -0.181 g (row: within 0.3 g), with a +16 g ramp of 74.7 mV a frame; 2,571 iterations and 539 points a frame. The first calibration run to give a residual |
| conv_forced at tt and ff_hot, commit f140b9a (the mended comparator, `slot_edges.inc`) | 0.1 nA, breakpoints through the slot start and falling edges | both finished all 170 frames: density at -16 g -0.4448 at tt and -0.4460 at ff_hot against -0.4483 predicted, errors +0.0035 and +0.0023 (trim code forced to 16); 3,907 and 3,736 iterations a frame. The loop converts with the new latch |
| conv_p16 at tt, commit 8badd61 with `benches/slot_edges.inc` (as in 2fdb2f0; the comparator before commit 77e88f6) | 0.1 nA, breakpoints through the slot start and falling edges | finished, 366 frames with the search: density 0.4551 against 0.4483 predicted, error +0.0068 (row: within 0.02, met), trim code 16, mean power 0.731 mW (row: at most 1.5, met), int1 -0.190 to 0.329 V, int2 -0.169 to 0.276 V; 3,832 iterations and 1,132 points a frame, 30.3 s of analysis a frame. The first conv_p16 run to finish. `python3 -m model.agree` run afterwards on its record and netlist (model of commit f140b9a) read a model density of 0.4534, model_error -0.0017 (row: within 0.01) |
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
| conv_forced at ss_cold, commit 7a6ec99 | same | all 170 frames ran, but the measurement refused the record: BS read 0.54 V in the middle of slot C of frame 153, neither low nor high. Not explained; the comparator's latch has been replaced since (`doc/failures/bitstream_mid_rail.rst`) |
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
| frames10, 10.5 frames from power-up with `slot_edges.inc`, commit f140b9a, machine shared with four other runs | 3,922 iterations, 1,186 points, 28.8 s | 4,110, 1,208, 30.4 s | 3,756, 1,162, 28.0 s |
| offset, 20 frames a sample, fixture breakpoints only, CI rehearsal of ef31168, otherwise idle machine | 2,935 to 3,105 iterations, 613 to 624 points, 11.1 to 12.2 s | 2,959 to 3,170, 607 to 626, 11.3 to 12.8 s | 2,504 to 2,624, 561 to 576, 9.7 to 11.1 s |
| sign, 9.2 frames, same run | 3,139 iterations, 665 points, 10.4 s | 3,123, 665, 10.5 s | 2,740, 624, 9.0 s |
| offset, 20 frames a sample, fixture breakpoints only, CI rehearsal of d338b70 | 2,932 to 3,037 iterations, 612 to 622 points, 26 to 29 s | 2,976 to 3,167, 607 to 626, 26 to 32 s | 2,512 to 2,638, 556 to 577, 23 to 26 s |
| sign, 9.2 frames, same run | 3,115 iterations, 663 points, 29.1 s | 3,164, 666, 30.1 s | 2,787, 628, 25.6 s |
| cal, 251 frames, with `slot_edges.inc` (ss_cold sample 1 of commit 12bad30) and without it (ff_hot sample 2 of commit cdb073c) | | 3,908 iterations, 1,067 points, 30.4 s | 2,571, 539, 18.9 s |
| offset, 20 frames a sample with the breakpoints of `edges.inc`, CI rehearsal of 605b3d3 | 2,683 to 2,800 iterations, 732 to 750 points, 37 to 39 s | 2,832 to 2,899, 720 to 735, 38 to 40 s | 2,606 to 2,672, 706 to 717, 35 to 38 s |
| sign, 9.2 frames, same run | 2,561 iterations, 590 points, 35.1 s | 2,560, 576, 32.6 s | 2,345, 559, 34.8 s |
| offset without `edges.inc`, CI rehearsal of 1c5648e (schematic stage, no clkgen wire loads) | 2,304 to 2,430 iterations, 519 to 534 points, 24 to 27 s | 2,356 to 2,414, 501 to 513, 27 to 29 s | 2,340 to 2,536, 501 to 506, 28 to 33 s |
| sign with `benches/edges.inc` included (a scratch copy of the deck at commit 7a6ec99) | 2,909 iterations, 780 points | | |
| first cut, conv_p16 deck of commit 44a0a3e cut to 10.5 frames, idle machine | 5,672 iterations, 1,378 points, 43.5 s | | |

The seconds a frame are ngspice's "Total analysis time", which on this machine follows wall time, not CPU: conv_zero at tt reported 11,416 s while `ps` counted about 7,800 s of CPU for it on a machine shared with up to 18 runs. They equal CPU only on an idle core. The Newton iterations a frame do not depend on the load, and they are the figure to compare.

The transient settings of the whole-circuit decks are KLU, `set xtrtol=7` where XSPICE devices are present (they lower trtol to 1 otherwise), trapezoidal integration at reltol 2e-3 with chgtol 1e-15, device currents converging to 0.1 nA, a 30 ns step cap, breakpoints every 2 ns through the power-up ramp and every 0.25 ns through the first 2 ns of each rising clock edge (`benches/fixture.inc`). The long runs (conversion, calibration, `conv_forced`, `frames10`) also take `benches/slot_edges.inc`: breakpoints every 0.25 ns from 5 to 11.75 ns after each rising edge, where the slot gap ends and every slot's switches close at once, and through the first 2 ns of each falling edge. Without them runs at tt and ss_cold stopped at the slot start; with them the stops come later but still come (`doc/failures/conversion_stops.rst`). `offset` takes only the fixture's breakpoints, because the slot-start window costs about 45% more iterations a frame; four of its samples at ff_hot finished without it, and one took a single frame's step with the wrong sign. Whole-circuit figures can therefore hold such a step. `stage_step` and `stage_psr` take breakpoints through the first 2 ns of both clock edges.

At this cost the 348-frame conversion runs and the 247-frame calibration run take two hours or more each, so CI stops them at a 1-minute time-out (`signoff/budget-ci.toml`; signoff ran it as 3 minutes in the rehearsal) and their rows stay in `signoff/pending`; `make sim`, `make cal` and `make forced` raise the time-out with `signoff/budget-full.toml`. Every other bench runs whole in CI. The CI rehearsal of ef31168 took 2,544 s of wall time (42 minutes) and 18,861 s of CPU on 8 cores, on an otherwise idle machine, within the 75-minute aim. The time grows as the cores fall: on 2 cores the same CPU would need about 160 minutes, past CI's 120. The CI rehearsal of d338b70 took 89 minutes with two or three of the long runs above sharing the machine. signoff runs most benches one after another, each with its corners and samples side by side, so `stage_psr` (24 runs of three transients each, 22 minutes of wall time) and `offset` (24 runs, 13 minutes) set most of the wall time.

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, hand-written SPICE |
| `top/readout_core.spice` | the core: leaf blocks, the kit buffers that carry the logic in, wire loads |
| `rtl/cal_ctrl.sv` | trim search and test modes |
| `benches/` | ngspice decks, the logic bench and the reset test |
| `meas/` | measurements run after each deck (density, slopes, settling) |
| `model/` | the frame-equation model, its block runs and the model bench |
| `tests/` | tests of the measurements, the model and the datasheet generator; the planted faults |
| `flow/` | the stock OpenROAD flow of cal_ctrl: configuration, SDC and the script that runs it |
| `scripts/` | the co-simulation build and the datasheet generator |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `crossings/` | the sign-off configuration with four more corners, for `make crossings` outside CI |
| `layout/` | the converter stage's layout script, its PNG renderer and the finger merge for simulation |
| `doc/` | datasheet (with its generated tables and plots in `doc/datasheet/`), model, logic, design review, failure notes, crossings, the threshold measurement, the layout |
