stage_ac: converter stage loop gain in both of its switch states, +16 g
.param accel=16
.param amplifying=1
.param drive_in=0 drive_out=0
.param cmc_conv=0 cmc_dac=0 cmc_int1=0 cmc_trim_uv=0
.include stage.inc

* SUPPLY
vvdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})

* SLOT SIGNALS
* The operating point takes the dc level of each, which is one switch state of the converter:
* amplifying (slot B, MASS joined, C1 apart) or holding (slot D, MASS and the replica apart,
* C1 joined). A transient steps them through the slots from half a frame after power-up,
* with a gap of 5 ns after each clock edge, 1 ns edges, and the early phases 1 ns ahead.
.param nonoverlap=5n edge=1n lead=1n clocked={tframe/2}
.param up0={nonoverlap} up1={tslot+nonoverlap} up2={2*tslot+nonoverlap} up3={3*tslot+nonoverlap}
.param down0={tslot-0.5n-edge} down1={2*tslot-0.5n-edge} down2={3*tslot-0.5n-edge} down3={4*tslot-0.5n-edge}
.param hold={1-amplifying}
vpa pa 0 dc 0 pwl(0 0 {up0} 0 {up0+edge} {vdd} {down0} {vdd} {down0+edge} 0 {tframe} 0) r=0 td={clocked}
vpan pan 0 dc {vdd} pwl(0 {vdd} {up0} {vdd} {up0+edge} 0 {down0} 0 {down0+edge} {vdd} {tframe} {vdd}) r=0 td={clocked}
vpae pae 0 dc 0 pwl(0 0 {up0} 0 {up0+edge} {vdd} {down0-lead} {vdd} {down0-lead+edge} 0 {tframe} 0) r=0 td={clocked}
vpb pb 0 dc {vdd*amplifying} pwl(0 0 {up1} 0 {up1+edge} {vdd} {down1} {vdd} {down1+edge} 0 {tframe} 0) r=0 td={clocked}
vpbn pbn 0 dc {vdd*hold} pwl(0 {vdd} {up1} {vdd} {up1+edge} 0 {down1} 0 {down1+edge} {vdd} {tframe} {vdd}) r=0 td={clocked}
vpc pc 0 dc 0 pwl(0 0 {up2} 0 {up2+edge} {vdd} {down2} {vdd} {down2+edge} 0 {tframe} 0) r=0 td={clocked}
vpcn pcn 0 dc {vdd} pwl(0 {vdd} {up2} {vdd} {up2+edge} 0 {down2} 0 {down2+edge} {vdd} {tframe} {vdd}) r=0 td={clocked}
vpce pce 0 dc 0 pwl(0 0 {up2} 0 {up2+edge} {vdd} {down2-lead} {vdd} {down2-lead+edge} 0 {tframe} 0) r=0 td={clocked}
vph1 ph1 0 dc {vdd*amplifying} pwl(0 0 {up0} 0 {up0+edge} {vdd} {down0} {vdd} {down0+edge} 0
+ {up1} 0 {up1+edge} {vdd} {down1} {vdd} {down1+edge} 0 {tframe} 0) r=0 td={clocked}
vph2 ph2 0 dc {vdd*hold} pwl(0 0 {up2} 0 {up2+edge} {vdd} {down2} {vdd} {down2+edge} 0
+ {up3} 0 {up3+edge} {vdd} {down3} {vdd} {down3+edge} 0 {tframe} 0) r=0 td={clocked}
vph2n ph2n 0 dc {vdd*amplifying} pwl(0 {vdd} {up2} {vdd} {up2+edge} 0 {down2} 0 {down2+edge} {vdd}
+ {up3} {vdd} {up3+edge} 0 {down3} 0 {down3+edge} {vdd} {tframe} {vdd}) r=0 td={clocked}
vph2e ph2e 0 dc {vdd*hold} pwl(0 0 {up2} 0 {up2+edge} {vdd} {down2-lead} {vdd} {down2-lead+edge} 0
+ {up3} 0 {up3+edge} {vdd} {down3-lead} {vdd} {down3-lead+edge} 0 {tframe} 0) r=0 td={clocked}
* chop steps at the start of slot C, so it is steady through A and B
vchop chop 0 dc 0 pwl(0 0 {2*tslot} 0 {2*tslot+edge} {vdd} {2*tslot+tframe} {vdd} {2*tslot+tframe+edge} 0
+ {2*tframe} 0) r=0 td={clocked}
vchopn chopn 0 dc {vdd} pwl(0 {vdd} {2*tslot} {vdd} {2*tslot+edge} 0 {2*tslot+tframe} 0 {2*tslot+tframe+edge} {vdd}
+ {2*tframe} {vdd}) r=0 td={clocked}

* FIRST INTEGRATOR HELD
* int1 takes no part in either state of the converter's loop, so it stays in reset
vintrst intrst vdd 0
vintrstn intrstn 0 0
vfbsign fbsign 0 0
vfbsignn fbsignn vdd 0

* OPERATING POINT
* Plates that no switch holds in a state float at DC. 1 TOhm from every node to ground gives
* them a level and is negligible above 100 Hz.
.option rshunt=1e12
* The summing nodes and the CMFB nodes hold only charge. Each gets a DC path through 1 TH,
* which is open at every analysed frequency, to the level that the transient left it at in
* the state analysed. The transient sees these paths at zero volts and zero current from its
* start, so it runs from power-up.
.param sum_cp=0 sum_cn=0 sum_dp=0 sum_dn=0
vsum_cp sum_cp 0 dc {sum_cp} pwl(0 0)
lsum_cp sum_cp xconv.inp 1e12
vsum_cn sum_cn 0 dc {sum_cn} pwl(0 0)
lsum_cn sum_cn xconv.inn 1e12
vsum_dp sum_dp 0 dc {sum_dp} pwl(0 0)
lsum_dp sum_dp xdac.inp 1e12
vsum_dn sum_dn 0 dc {sum_dn} pwl(0 0)
lsum_dn sum_dn xdac.inn 1e12
vcmc_conv cmc_conv 0 dc {cmc_conv+1e-6*cmc_trim_uv} pwl(0 0)
lcmc_conv cmc_conv xconv.xota.cmc 1e12
vcmc_dac cmc_dac 0 dc {cmc_dac} pwl(0 0)
lcmc_dac cmc_dac xdac.xota.cmc 1e12
vcmc_int1 cmc_int1 0 dc {cmc_int1} pwl(0 0)
lcmc_int1 cmc_int1 xint1.xota.cmc 1e12

* LOOP GAIN PROBES
* The loop closes inside charge_amp, so it is not cut. Differential test currents go in at
* the OTA inputs, then at the outputs; the four responses give the two-port impedances, and
* the return ratio of its non-reciprocal part is T = z12 (z12 - z21) / (z11 z22 - z12^2).
iin_p 0 xconv.inp dc 0 ac {drive_in}
iin_n xconv.inn 0 dc 0 ac {drive_in}
iout_p 0 convp dc 0 ac {drive_out}
iout_n convn 0 dc 0 ac {drive_out}

.option method=trap reltol=1e-3 vntol=1e-5 abstol=1e-10
.save v(convp) v(convn) v(xconv.inp) v(xconv.inn) v(xdac.inp) v(xdac.inn)
+ v(xconv.xota.cmc) v(xdac.xota.cmc) v(xint1.xota.cmc) v(vdd) v(ib1)

.control
set num_threads=1
let pm_worst = 1000
let gain_worst = 1000
let shown = 0

* LEVELS
* Eight frames of the slot sequence from power-up, started without an operating point
* because everything is at zero then, and a 1 TH path stops the first time step of one.
* The levels are read 3 ns before the end of slot B (amplifying) and slot D (holding) of
* the last frame, with the output that goes with them.
tran 0.1n 8.30078125e-6 0 1n uic
let out_diff = v(convp) - v(convn)
let out_cm = 0.5*(v(convp) + v(convn))
compose at_state values 7.8125e-06 8.30078125e-06
let at_state = at_state - 3e-9
foreach hold 0 1
  let at = at_state[$hold]
  meas tran level find v(xconv.xota.cmc) at=$&at
  set conv_$hold = $&level
  meas tran level find v(xdac.xota.cmc) at=$&at
  set dac_$hold = $&level
  meas tran level find v(xint1.xota.cmc) at=$&at
  set int1_$hold = $&level
  meas tran level find v(xconv.inp) at=$&at
  set cp_$hold = $&level
  meas tran level find v(xconv.inn) at=$&at
  set cn_$hold = $&level
  meas tran level find v(xdac.inp) at=$&at
  set dp_$hold = $&level
  meas tran level find v(xdac.inn) at=$&at
  set dn_$hold = $&level
  meas tran level find out_cm at=$&at
  set cm_$hold = $&level
  meas tran level find out_diff at=$&at
  set diff_$hold = $&level
end

foreach hold 0 1
  alterparam amplifying = {1-$hold}
  if $hold = 0
    alterparam cmc_conv = $conv_0
    alterparam cmc_dac = $dac_0
    alterparam cmc_int1 = $int1_0
    alterparam sum_cp = $cp_0
    alterparam sum_cn = $cn_0
    alterparam sum_dp = $dp_0
    alterparam sum_dn = $dn_0
    set cm_tran = $cm_0
    set diff_tran = $diff_0
  else
    alterparam cmc_conv = $conv_1
    alterparam cmc_dac = $dac_1
    alterparam cmc_int1 = $int1_1
    alterparam sum_cp = $cp_1
    alterparam sum_cn = $cn_1
    alterparam sum_dp = $dp_1
    alterparam sum_dn = $dn_1
    set cm_tran = $cm_1
    set diff_tran = $diff_1
  end

  * OPERATING POINT CHECK
  * the output against the transient's in the same state
  alterparam cmc_trim_uv = 0
  alterparam drive_in = 0
  alterparam drive_out = 0
  reset
  op
  let cm_error = 0.5*(v(convp) + v(convn)) - $cm_tran

  * CMFB LEVEL TRIM
  * At -40 C the output common mode moves by up to 3.5 V for 1 mV on the held CMFB node, finer
  * than the transient resolves that node. The held level is therefore moved once, by a secant
  * step, to give the transient's common mode. A step over 1 mV would hide a wrong operating
  * point, so none is taken and the check below judges the untrimmed one. Values cross the
  * runs as variables, because a vector stays in the plot of the run that made it.
  set cm_untrimmed = "$&cm_error"
  alterparam cmc_trim_uv = 10
  reset
  op
  let cm_slope = (0.5*(v(convp) + v(convn)) - ($cm_tran) - ($cm_untrimmed))/10e-6
  let trim_uv = 0
  if abs(cm_slope) > 1
    let trim_uv = -1e6*($cm_untrimmed)/cm_slope
  end
  if abs(trim_uv) > 1000
    let trim_uv = 0
  end
  set trim_text = "$&trim_uv"
  alterparam cmc_trim_uv = $trim_text
  reset
  op
  let bias_v = v(vdd) - v(ib1)
  let cm_error = 0.5*(v(convp) + v(convn)) - $cm_tran
  let diff_error = v(convp) - v(convn) - $diff_tran
  echo stage_ac: state $hold, CMFB level moved by $trim_text uV
  echo stage_ac: state $hold, output off the transient by $&cm_error V common, $&diff_error V differential
  * A wrong operating point shows as tenths of a volt, so 30 mV still catches it.
  if abs(cm_error) > 0.03 or abs(diff_error) > 0.01 or bias_v < 0.2
    echo stage_ac: operating point off in state $hold
    let pm_worst = -1000
  end

  * INPUT AND OUTPUT DRIVES
  alterparam drive_in = 1
  reset
  ac dec 40 10 10g
  set input_plot = $curplot
  let vin = v(xconv.inp) - v(xconv.inn)
  let vout = v(convp) - v(convn)
  alterparam drive_in = 0
  alterparam drive_out = 1
  reset
  ac dec 40 10 10g
  let z11 = {$input_plot}.vin
  let z21 = {$input_plot}.vout
  let z12 = v(xconv.inp) - v(xconv.inn)
  let z22 = v(convp) - v(convn)
  let loop = z12*(z12 - z21)/(z11*z22 - z12*z12)
  let loop_mag = mag(loop)
  let loop_phase = 180/pi*cph(loop)
  * the amplifier's own gain is the loop gain over the feedback factor z12/z22
  let gain_mag = mag(loop*z22/z12)

  * MARGIN
  let ugf = -1
  meas ac ugf when loop_mag=1 fall=1
  let phase_ugf = 0
  meas ac phase_ugf find loop_phase at=$&ugf
  let ugf_last = -1
  meas ac ugf_last when loop_mag=1 fall=last
  let phase_last = 0
  meas ac phase_last find loop_phase at=$&ugf_last
  * negative feedback: T is positive where it peaks
  let at_peak = loop_mag >= vecmax(loop_mag)
  let peak_real = mean(real(loop)*at_peak)
  let margin = 180 + min(phase_ugf, phase_last)
  * The summing node leaks through the open switches and the 1 TH path, so the loop gain
  * falls again at low frequency; the gain is read where the loop gain peaks.
  let gain_db = db(mean(gain_mag*at_peak)*length(gain_mag))
  let ugf_mhz = ugf/1e6
  if ugf > 0 and peak_real > 0
    if $hold = 0
      echo pm_amp_deg = $&margin
      echo ugf_amp_mhz = $&ugf_mhz
      echo gain_amp_db = $&gain_db
    else
      echo pm_hold_deg = $&margin
      echo ugf_hold_mhz = $&ugf_mhz
      echo gain_hold_db = $&gain_db
    end
    let shown = shown + 1
    if margin < pm_worst
      let pm_worst = margin
    end
    if gain_db < gain_worst
      let gain_worst = gain_db
    end
  else
    echo stage_ac: no unity crossing, or positive feedback at the peak, state $hold
  end
end

if shown = 2 and pm_worst > -1000
  echo pm_deg = $&pm_worst
  echo gain_db = $&gain_worst
end
.endc
.end
