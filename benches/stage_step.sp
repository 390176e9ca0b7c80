stage_step: converter stage settling in slot B after the sense step, +16 g
.param accel=16
.include stage.inc

* SUPPLY AND CLOCK
* The run starts from power-up: VDD ramps from zero and RST_N is released a quarter slot
* after the falling clock edge half a frame later. Released on that edge, the step control
* failed at ff_hot, -40 C.
.param trelease={tframe/2+tslot/4}
vvdd vdd 0 pwl(0 0 200n {vdd})
vclk clk_src 0 pulse(0 {vdd} {tslot/2} 1n 1n {tslot/2-1n} {tslot})
rclk clk_src clk 50
cpad_clk clk 0 10p
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
xclk vdd vss clk rst_n pa pan pae pb pbn pc pcn pce pd pdn ph1 ph1n ph2 ph2n ph2e chop chopn frame clkgen
cw_pd pd 0 20f
.include clock_edges.inc

* FIRST INTEGRATOR HELD
* int1 stays in reset, so its summing nodes sit at VCMI and it cannot clip with the bit held
vintrst intrst vdd 0
vintrstn intrstn 0 0
vfbsign fbsign 0 0
vfbsignn fbsignn vdd 0

* At tt, reltol 1e-3 reads the same settling time as 1e-4 within 0.02 ns and the same supply
* shift within 0.4 uV, at two thirds of the CPU time; 2e-3 moved the shift by 7 uV. Gear
* integration ran through a slot edge at tt, 85 C, where trapezoidal stopped on a time step
* too small, and reads the same settling time within 0.2 ns.
* Plates that no switch holds at the start have no DC level, so 1 TOhm from every node to
* ground gives them one. It moves no node by more than a microvolt over the run.
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12
.save v(convp) v(convn) v(pb)

.control
set num_threads=1

* The record holds the B slots of the fifth and sixth frames after release, one of each chop
* state, when the output common mode has come within about 10 mV of its final level.
tran 0.1n 6.76u 5.45u 1n
linearize v(convp) v(convn) v(pb)
let outp = v(convp)
let outn = v(convn)
let amp = v(pb)
set wr_singlescale
set wr_vecnames
wrdata step.txt outp outn amp
.endc
.end
