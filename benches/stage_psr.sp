stage_psr: converter output moved by a 20 mV VDD step, before the sense slot and inside it, +16 g
.param accel=16 supply_step=0 step_on=10u step_off=20u
.include stage.inc

* SUPPLY STEP
* The run starts from power-up and RST_N is released a quarter slot after the falling clock
* edge half a frame later (on the edge itself the step control failed). Slot B of the fifth
* frame after release opens at 22.5 slots (5.4932 us). Two steps are run, each against the same
* run without one:
*   before: up 6 ns before slot B opens, while the converter is still reset, and held; the output is
*           sampled at the end of slot B in that frame and the three after it
*   inside: up 100 ns into slot B, while the stage holds charge, and down again in the middle of
*           the next frame's slot D; the output is sampled where C1 lets go of it, 0.5 ns before
*           PH2E falls at the end of slot D, in both frames
.param trelease={tframe/2+tslot/4}
* VDD is driven by the source itself. Through 1 Ohm with 10 pF, ss_cold sample 2 stopped on a time
* step too small at 2.45 us, 10 ns after a falling clock edge, and driven directly it ran through.
vvdd vdd 0 pwl(0 0 200n {vdd} {step_on} {vdd} {step_on+1n} {vdd+supply_step} {step_off} {vdd+supply_step} {step_off+1n} {vdd})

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
.save v(convp) v(convn) v(pa) v(pb) v(ph2e)

.control
set num_threads=1
let quiet = vector(4)
let moved = vector(4)
let quiet_d = vector(2)
let moved_d = vector(2)
let count = 0
let count_d = 0

* cases: 0 without a step, 1 before slot B, 2 inside it
foreach case 0 1 2
  if $case = 0
    alterparam supply_step = 0
  end
  if $case = 1
    alterparam supply_step = 0.02
    alterparam step_on = 5.4871640625e-6
  end
  if $case = 2
    alterparam supply_step = 0.02
    alterparam step_on = 5.5931640625e-6
    alterparam step_off = 7.080078125e-6
  end
  reset
  if $case = 2
    tran 0.1n 7.25u 0 5n
  else
    tran 0.1n 8.7u 0 5n
  end
  let output = v(convp) - v(convn)

  * RESET RESIDUAL
  * what the output short leaves 2 ns before it opens in the step's frame, before the step
  if $case = 0
    meas tran a_end when v(pa)=0.5 fall=1 td=5.4u
    let a_at = a_end - 2e-9
    meas tran reset_end find output at=$&a_at
    * kept as a variable, because a vector stays in the plot of the run that made it
    let residual_mv = 1e3*reset_end
    set residual_text = "$&residual_mv"
  end

  * SAMPLES AT THE END OF SLOT B
  * Each is taken 2 ns before PB falls, ahead of the switch edges. PB first falls at the
  * end of the first frame after release, so the step's frame ends at its sixth fall.
  if $case <> 2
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
        if $case = 0
          let quiet[index] = sample
        else
          let moved[index] = 1e6*(sample - quiet[index])
        end
        let count = count + 1
      end
      let index = index + 1
    end
  end

  * SAMPLES AT THE END OF SLOT D
  * Slot D of the step's frame ends at 25.5 slots, the next at 29.5.
  if $case <> 1
    let index = 0
    while index < 2
      let nominal = (25.5 + 4*index)*244.140625e-9
      let d_from = nominal - 20e-9
      let d_end = -1
      meas tran d_end when v(ph2e)=0.5 fall=1 td=$&d_from
      let sample = 10
      if abs(d_end - nominal) < 20e-9
        let d_at = d_end - 0.5e-9
        meas tran sample find output at=$&d_at
      else
        echo stage_psr: slot D ended at $&d_end, not near $&nominal
      end
      if abs(sample) < 1
        if $case = 0
          let quiet_d[index] = sample
        else
          let moved_d[index] = 1e6*(sample - quiet_d[index])
        end
        let count_d = count_d + 1
      end
      let index = index + 1
    end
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
if count_d = 4
  let worst_d = moved_d[0]
  if abs(moved_d[1]) > abs(worst_d)
    let worst_d = moved_d[1]
  end
  let step_frame_d = moved_d[0]
  let next_frame_d = moved_d[1]
  echo shift_in_slot_uv = $&worst_d
  echo shift_in_slot_step_frame_uv = $&step_frame_d
  echo shift_in_slot_next_frame_uv = $&next_frame_d
end
.endc
.end
