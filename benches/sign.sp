sign: int1's step in each chop state at +16 g with the feedback off, logic levels forced
.param accel=16
.include fixture.inc

* RESET
* FRAME rises 3.5 slots after time zero; the integrators are released 10 ns after FRAME edge 3
.param trun={3.5*tslot+3*tframe+10n}
* released a quarter slot after a falling clock edge, not on it
vrst rst_n 0 pwl(0 0 {tframe/2+tslot/4} 0 {tframe/2+tslot/4+1n} {vdd})

* FORCED LOGIC LEVELS: sensor, feedback off, trim code 16, comparator cleared
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrd round 0 0
vcal cal 0 0
vfb fben 0 0
vcc cmpclr 0 {vdd}
vir intrst 0 pwl(0 {vdd} {trun} {vdd} {trun+1n} 0)

xcore vdd vss clk rst_n vref1 vref2 stp stn mass bs frame
+ trim4 trim3 trim2 trim1 trim0 round cal fben intrst cmpclr readout_core
.include ../top/readout_core.spice

* RUN
* int1 is read in slot C of each frame, after its slot B update; two steps of each chop state
.save v(frame) v(intrst) v(xcore.chop) v(xcore.int1p) v(xcore.int1n)
+ v(xcore.pa) v(xcore.pb) v(xcore.pc) v(xcore.pd) v(vdd)
.options klu
.control
set num_threads=1
tran 61.03515625n 9u 0 30n
rusage all
let frames_run = time[length(time)-1]/976.5625e-9
echo frames_run = $&frames_run

* SLOT GAP
* from each slot's fall to the next slot's rise at half supply, in the fifth frame
let half = v(vdd)[length(time)-1]/2
let a_fall = -1
let b_rise = -1
let b_fall = -1
let c_rise = -1
let c_fall = -1
let d_rise = -1
let d_fall = -1
let a_rise = -1
meas tran a_fall when v(xcore.pa)=$&half fall=5
meas tran b_rise when v(xcore.pb)=$&half rise=1 td=$&a_fall
meas tran b_fall when v(xcore.pb)=$&half fall=1 td=$&b_rise
meas tran c_rise when v(xcore.pc)=$&half rise=1 td=$&b_fall
meas tran c_fall when v(xcore.pc)=$&half fall=1 td=$&c_rise
meas tran d_rise when v(xcore.pd)=$&half rise=1 td=$&c_fall
meas tran d_fall when v(xcore.pd)=$&half fall=1 td=$&d_rise
meas tran a_rise when v(xcore.pa)=$&half rise=1 td=$&d_fall
let gaps = vector(4)
let gaps[0] = b_rise - a_fall
let gaps[1] = c_rise - b_fall
let gaps[2] = d_rise - c_fall
let gaps[3] = a_rise - d_fall
let gap_ns = 1e9*vecmin(gaps)
if a_fall > 0 and a_rise > d_fall and gap_ns > 0 and gap_ns < 50
  echo slot_gap_ns = $&gap_ns
else
  echo sign: the slot gap could not be read from the record
end

linearize v(frame) v(intrst) v(xcore.chop) v(xcore.int1p) v(xcore.int1n)
let frame = v(frame)
let intrst = v(intrst)
let chop = v(xcore.chop)
let int1p = v(xcore.int1p)
let int1n = v(xcore.int1n)
set wr_singlescale
set wr_vecnames
wrdata sign.txt frame intrst chop int1p int1n
.endc
