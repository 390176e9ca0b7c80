
* RUN
* power-up, 187 frames of calibration, 1 of reset and 161 of conversion, then a margin
.save v(frame) v(done) v(bs) v(xcore.int1p) v(xcore.int1n) v(xcore.int2p) v(xcore.int2n)
+ v(xcore.dacp) v(xcore.dacn) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vvdd) v(vdd)
.options klu
.control
set num_threads=1
* XSPICE devices lower trtol to 1 for the whole circuit unless told otherwise
set xtrtol=7
tran 61.03515625n 357u 0 30n
rusage all
let frames_run = time[length(time)-1]/976.5625e-9
echo frames_run = $&frames_run
* only from a run that reached the end of the power window, because a failed meas keeps its old value
let reached = time[length(time)-1]
if reached > 340e-6
  meas tran idd avg i(vvdd) from=200u to=340u
  meas tran vsup avg v(vdd) from=200u to=340u
  let power_mw = -1000*idd*vsup
  echo power_mw = $&power_mw
else
  echo conv: the run stopped at $&reached s, before the end of the power window
end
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
