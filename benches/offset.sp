offset: offset before trim, from int1's ramp with the trim code forced to 0 and then to 31
.param accel=0
.include fixture.inc
* No breakpoints beyond fixture.inc's, unlike the long runs (slot_edges.inc): with clkgen's gap delay of six
* long-channel stages, four offset samples at ff_hot finished without them, at 2,548 to 2,641 Newton
* iterations a frame against 3,757 to 3,794 with breakpoints every 0.25 ns from 2 to 10 ns after rising
* edges. Three read the same ramps either way; sample 3 took one frame's step with the wrong sign
* without them and read 0.225 of the trim half-range against 0.024 (doc/failures/slot_gap.rst).

* TIMING
* FRAME rises 3.5 slots after time zero; the integrator resets end 10 ns after FRAME edges 6 and 13
.param trst1={3.5*tslot+6*tframe+10n} tcode={3.5*tslot+12*tframe+10n} trst2={3.5*tslot+13*tframe+10n}

* RESET
* released a quarter slot after a falling clock edge, not on it
vrst rst_n 0 pwl(0 0 {tframe/2+tslot/4} 0 {tframe/2+tslot/4+1n} {vdd})

* FORCED LOGIC LEVELS, 1 ns EDGES
vcal cal 0 {vdd}
vfb fben 0 0
vrd round 0 0
vt4 trim4 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt3 trim3 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt2 trim2 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt1 trim1 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt0 trim0 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vcc cmpclr 0 {vdd}
vir intrst 0 pwl(0 {vdd} {trst1} {vdd} {trst1+1n} 0 {tcode} 0 {tcode+1n} {vdd} {trst2} {vdd} {trst2+1n} 0)

xcore vdd vss clk rst_n vref1 vref2 stp stn mass bs frame
+ trim4 trim3 trim2 trim1 trim0 round cal fben intrst cmpclr readout_core
.include ../top/readout_core.spice

* RUN
.save v(frame) v(intrst) v(xcore.int1p) v(xcore.int1n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.options klu
.control
set num_threads=1
tran 61.03515625n 19.55u 0 30n
rusage all
let frames_run = time[length(time)-1]/976.5625e-9
echo frames_run = $&frames_run
linearize v(frame) v(intrst) v(xcore.int1p) v(xcore.int1n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let frame = v(frame)
let intrst = v(intrst)
let int1p = v(xcore.int1p)
let int1n = v(xcore.int1n)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata offset.txt frame intrst int1p int1n trim0 trim1 trim2 trim3 trim4
.endc
