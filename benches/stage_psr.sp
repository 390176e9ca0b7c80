stage_psr: converter output moved by a 20 mV VDD step just before the sense slot, +16 g
.param accel=16 supply_step=0
.include stage.inc

* SUPPLY STEP
* The supply rises 6 ns before the clock edge that opens slot B of the second frame, while
* the converter is still reset.
.param step_at={8*tslot+tslot/2-6n}
vvdd vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at+1n} {vdd+supply_step})

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {tslot/2} 1n 1n {tslot/2-1n} {tslot})
rclk clk_src clk 50
vrst rst_n 0 pwl(0 0 {tslot/4} 0 {tslot/4+1n} {vdd})
xclk vdd vss clk rst_n pa pan pae pb pbn pc pcn pce pd pdn ph1 ph1n ph2 ph2n ph2e chop chopn frame clkgen
cw_pd pd 0 20f

* FIRST INTEGRATOR HELD
vintrst intrst 0 {vdd}
vintrstn intrstn 0 0
vfbsign fbsign 0 0

* The slot flip-flops miscount at reltol 2e-3 and 5e-4, so the tolerance is kept at 1e-4.
* Plates that no switch holds at the start have no DC level, so 1 TOhm from every node to
* ground gives them one. It moves no node by more than a microvolt over the run.
.option method=gear reltol=1e-4 vntol=1e-5 abstol=1e-10 rshunt=1e12
.save v(convp) v(convn) v(pb) v(pd)

.control
set num_threads=1
let quiet_b = 0
let quiet_d = 0
let done = 0

foreach step 0 0.02
  alterparam supply_step = $step
  reset
  tran 0.1n 2.85u 0 1n

  * SAMPLES
  * Each is taken 2 ns before its slot signal falls, ahead of the switch edges.
  let b_end = -1
  meas tran b_end when v(pb)=0.5 fall=3
  let d_end = -1
  meas tran d_end when v(pd)=0.5 fall=3
  if b_end > 2.2u and b_end < 2.4u and d_end > 2.7u and d_end < 2.85u
    let output = v(convp) - v(convn)
    let b_at = b_end - 2e-9
    let d_at = d_end - 2e-9
    let out_b = 10
    let out_d = 10
    meas tran out_b find output at=$&b_at
    meas tran out_d find output at=$&d_at
    if abs(out_b) > 1 or abs(out_d) > 1
      let done = 0
    else
      if $step = 0
        let quiet_b = out_b
        let quiet_d = out_d
        let done = 1
      else
        if done = 1
          let moved = 1e6*(out_b - quiet_b)
          let moved_hold = 1e6*(out_d - quiet_d)
          let output_b = out_b
          echo shift_uv = $&moved
          echo shift_hold_uv = $&moved_hold
          echo output_b_v = $&output_b
        end
      end
    end
  else
    echo stage_psr: slot edges not where expected, B ends at $&b_end, D ends at $&d_end
    let done = 0
  end
end
.endc
.end
