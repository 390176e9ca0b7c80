frames10: cost of ten whole-circuit frames from power-up, with the logic, at +16 g
.param accel=16
vtm0 tmode0 0 0
vtm1 tmode1 0 0
.include conv.inc

* RUN
.save v(frame) v(xcore.int1p) v(xcore.int1n)
.options klu
.control
set num_threads=1
set xtrtol=7
tran 61.03515625n 10.25u 0 30n
rusage all
let frames_run = time[length(time)-1]/976.5625e-9
echo frames_run = $&frames_run
.endc
