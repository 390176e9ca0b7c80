stage_psr: converter output moved by a 20 mV VDD step just before the sense slot, +16 g
.param accel=16 supply_step=0
.include stage.inc

* SUPPLY STEP
* The run starts from power-up and RST_N is released a quarter slot after the falling clock
* edge half a frame later (on the edge itself the step control failed). The supply rises
* 6 ns before the clock edge that opens slot B of the fifth frame after release, while the
* converter is still reset. VCMI and VCMO follow it over about a microsecond, so the output
* is sampled in that frame and the three after it.
.param trelease={tframe/2+tslot/4} step_frame=5
.param step_at={tframe/2+tslot/2+step_frame*tframe-6n}
vvdd vdd 0 pwl(0 0 200n {vdd} {step_at} {vdd} {step_at+1n} {vdd+supply_step})

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {tslot/2} 1n 1n {tslot/2-1n} {tslot})
rclk clk_src clk 50
cpad_clk clk 0 10p
vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+1n} {vdd})
xclk vdd vss clk rst_n pa pan pae pb pbn pc pcn pce pd pdn ph1 ph1n ph2 ph2n ph2e chop chopn frame clkgen
cw_pd pd 0 20f
* Breakpoints every 2 ns through the power-up ramp. Without them a run at ss_cold on the drawn
* stage stopped on a time step too small on the ramp.
vmark mark 0 pulse(0 1 0 2n 2n 2n 8n 38)
rmark mark 0 1k
.include clock_edges.inc

* FIRST INTEGRATOR HELD
vintrst intrst vdd 0
vintrstn intrstn 0 0
vfbsign fbsign 0 0
vfbsignn fbsignn vdd 0

* At tt, reltol 1e-3 reads the same settling time as 1e-4 within 0.02 ns and the same supply
* shift within 0.4 uV, at two thirds of the CPU time; 2e-3 moved the shift by 7 uV. Gear
* integration ran through a slot edge at tt, 85 C, where trapezoidal stopped on a time step
* too small, and reads the same settling time within 0.2 ns.
* A 5 ns step cap read 35.8 uV at tt where 1 ns read 35.1 uV, at three quarters of the CPU
* time; 10 ns read 43.1 uV. KLU made the run slower, not faster.
* Plates that no switch holds at the start have no DC level, so 1 TOhm from every node to
* ground gives them one. It moves no node by more than a microvolt over the run.
.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12
.save v(convp) v(convn) v(pa) v(pb)

.control
set num_threads=1
let quiet = vector(4)
let moved = vector(4)
let count = 0

foreach supply 0 0.02
  alterparam supply_step = $supply
  reset
  tran 0.1n 8.7u 0 5n
  let output = v(convp) - v(convn)

  * RESET RESIDUAL
  * what the output short leaves 2 ns before it opens in the step's frame, before the step
  if $supply = 0
    meas tran a_end when v(pa)=0.5 fall=1 td=5.4u
    let a_at = a_end - 2e-9
    meas tran reset_end find output at=$&a_at
    * kept as a variable, because a vector stays in the plot of the run that made it
    let residual_mv = 1e3*reset_end
    set residual_text = "$&residual_mv"
  end

  * SAMPLES
  * Each is taken 2 ns before PB falls, ahead of the switch edges. PB first falls at the
  * end of the first frame after release, so the step's frame ends at its sixth fall.
  let index = 0
  while index < 4
    let edge_count = index + 6
    let nominal = 854.4921875e-9 + (index + 5)*976.5625e-9
    let b_end = -1
    meas tran b_end when v(pb)=0.5 fall=$&edge_count
    let sample = 10
    if abs(b_end - nominal) < 20e-9
      let b_at = b_end - 2e-9
      meas tran sample find output at=$&b_at
    else
      echo stage_psr: slot B ended at $&b_end, not near $&nominal
    end
    if abs(sample) < 1
      if $supply = 0
        let quiet[index] = sample
      else
        let moved[index] = 1e6*(sample - quiet[index])
      end
      let count = count + 1
    end
    let index = index + 1
  end
end

* FIGURES
if count = 8
  let worst = moved[0]
  let index = 1
  while index < 4
    if abs(moved[index]) > abs(worst)
      let worst = moved[index]
    end
    let index = index + 1
  end
  let first = moved[0]
  echo shift_uv = $&worst
  echo shift_first_uv = $&first
  echo residual_mv = $residual_text
end
.endc
.end
