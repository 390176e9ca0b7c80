stage_step: converter stage settling in slot B after the sense step, +16 g
.param accel=16
.param cmfb_hold=1e6  $ a larger value stops the first time step
.include stage.inc

* SUPPLY AND CLOCK
vvdd vdd 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} {tslot/2} 1n 1n {tslot/2-1n} {tslot})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {tslot/4} 0 {tslot/4+1n} {vdd})
xclk vdd vss clk rst_n pa pan pae pb pbn pc pcn pce pd pdn ph1 ph1n ph2 ph2n ph2e chop chopn frame clkgen
cw_pd pd 0 20f

* FIRST INTEGRATOR HELD
* int1 stays in reset, so its summing nodes sit at VCMI and it cannot clip with the bit held
vintrst intrst 0 {vdd}
vintrstn intrstn 0 0
vfbsign fbsign 0 0

* The slot flip-flops miscount at reltol 2e-3 and 5e-4, so the tolerance is kept at 1e-4.
* Gear stopped once at ss_cold and 85 C where trap did not; both give the same waveform.
* Plates that no switch holds at the start have no DC level, so 1 TOhm from every node to
* ground gives them one. It moves no node by more than a microvolt over the run.
.option method=trap reltol=1e-4 vntol=1e-5 abstol=1e-10 rshunt=1e12
.save v(convp) v(convn) v(pb)

.control
set num_threads=1

* The record starts after two frames and holds two B slots, one of each chop state.
tran 0.1n 3.4u 1.953125u 1n
linearize v(convp) v(convn) v(pb)
let outp = v(convp)
let outn = v(convn)
let amp = v(pb)
set wr_singlescale
set wr_vecnames
wrdata step.txt outp outn amp
.endc
.end
