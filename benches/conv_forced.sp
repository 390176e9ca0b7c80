conv_forced: whole readout converting with the logic levels forced, trim code 16, no search
.param accel=-16
.include fixture.inc
.include slot_edges.inc

* LOGIC LEVELS
* FRAME rises 3.5 slots after time zero. The bias has settled by FRAME edge 6, where the
* integrators are released and the feedback starts; the comparator is cleared one frame longer.
.param trun={3.5*tslot+6*tframe+10n} tclear={trun+tframe}
vrst rst_n 0 pwl(0 0 {tframe/2+tslot/4} 0 {tframe/2+tslot/4+1n} {vdd})
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrd round 0 0
vcal cal 0 0
vfb fben 0 pwl(0 0 {trun} 0 {trun+1n} {vdd})
vir intrst 0 pwl(0 {vdd} {trun} {vdd} {trun+1n} 0)
vcc cmpclr 0 pwl(0 {vdd} {tclear} {vdd} {tclear+1n} 0)
* DONE marks the start of conversion for the density measurement
vdone done 0 pwl(0 0 {trun} 0 {trun+1n} {vdd})

xcore vdd vss clk rst_n vref1 vref2 stp stn mass bs frame
+ trim4 trim3 trim2 trim1 trim0 round cal fben intrst cmpclr readout_core
.include ../top/readout_core.spice

* RUN
* 6 frames of start-up, then 161 of conversion and a margin
.save v(frame) v(done) v(bs) v(xcore.int1p) v(xcore.int1n) v(xcore.int2p) v(xcore.int2n)
+ v(xcore.dacp) v(xcore.dacn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.options klu
.control
set num_threads=1
tran 61.03515625n 166u 0 30n
rusage all
let frames_run = time[length(time)-1]/976.5625e-9
echo frames_run = $&frames_run
linearize v(frame) v(done) v(bs) v(xcore.int1p) v(xcore.int1n) v(xcore.int2p) v(xcore.int2n) v(xcore.dacp) v(xcore.dacn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let frame = v(frame)
let done = v(done)
let bs = v(bs)
let int1p = v(xcore.int1p)
let int1n = v(xcore.int1n)
let int2p = v(xcore.int2p)
let int2n = v(xcore.int2n)
let dacp = v(xcore.dacp)
let dacn = v(xcore.dacn)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata conv.txt frame done bs int1p int1n int2p int2n dacp dacn trim0 trim1 trim2 trim3 trim4
.endc
