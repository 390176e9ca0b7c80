cal: trim search on a mismatched circuit, then the residual and +16 g ramps with the feedback stopped
.param accel=16
* TMODE 01 (pair, feedback off) after done, then 10 (sensor, feedback off)
* The pair's 33-frame ramp starts about 7 frames after TMODE 01, so 10 comes 43 frames after it.
.param tm01={193*4*244.140625n} tm10={236*4*244.140625n}
vtm0 tmode0 0 pwl(0 0 {tm01} 0 {tm01+1n} {vdd} {tm10} {vdd} {tm10+1n} 0)
vtm1 tmode1 0 pwl(0 0 {tm10} 0 {tm10+1n} {vdd})
.include conv.inc

* RUN
.save v(frame) v(rst_n) v(done) v(intrst) v(tmode0) v(tmode1) v(xcore.int1p) v(xcore.int1n)
+ v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.options klu
.control
set num_threads=1
set xtrtol=7
tran 61.03515625n 245u 0 30n
rusage all
let frames_run = time[length(time)-1]/976.5625e-9
echo frames_run = $&frames_run
linearize v(frame) v(rst_n) v(done) v(intrst) v(tmode0) v(tmode1) v(xcore.int1p) v(xcore.int1n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let frame = v(frame)
let rst_n = v(rst_n)
let done = v(done)
let intrst = v(intrst)
let tmode0 = v(tmode0)
let tmode1 = v(tmode1)
let int1p = v(xcore.int1p)
let int1n = v(xcore.int1n)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata cal.txt frame rst_n done intrst tmode0 tmode1 int1p int1n trim0 trim1 trim2 trim3 trim4
.endc
