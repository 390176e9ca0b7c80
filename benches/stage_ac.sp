stage_ac: converter stage loop gain, amplifying in slot B and holding into C1 in slot D, at +16 g
.param accel=16
.param slot_b=1 chop_state=0
.param drive_in=0 drive_out=0
.param cmfb_hold=1e12  $ its resonance with a CMFB node falls below 1 Hz
.include stage.inc

* SLOT LEVELS
vpa pa 0 0
vpan pan 0 {vdd}
vpae pae 0 0
vpb pb 0 {vdd*slot_b}
vpbn pbn 0 {vdd*(1-slot_b)}
vpc pc 0 0
vpcn pcn 0 {vdd}
vpce pce 0 0
vph1 ph1 0 {vdd*slot_b}
vph2 ph2 0 {vdd*(1-slot_b)}
vph2n ph2n 0 {vdd*slot_b}
vph2e ph2e 0 {vdd*(1-slot_b)}
vchop chop 0 {vdd*chop_state}
vchopn chopn 0 {vdd*(1-chop_state)}
vintrst intrst 0 0
vintrstn intrstn 0 {vdd}
vfbsign fbsign 0 0
vvdd vdd 0 {vdd}

* OPERATING POINT
* Plates that no switch holds in this slot float at DC. 1 TOhm from every node to ground
* gives them a level and is negligible above 100 Hz.
.option rshunt=1e12
* The summing nodes hold only charge. Each gets a DC path to VCMI through 1 TH, which is
* open at every analysed frequency.
lsum_cp vcmi xconv.inp 1e12
lsum_cn vcmi xconv.inn 1e12
lsum_dp vcmi xdac.inp 1e12
lsum_dn vcmi xdac.inn 1e12
lsum_ip vcmi xint1.sp 1e12
lsum_in vcmi xint1.sn 1e12

* LOOP GAIN PROBES
* The loop closes inside charge_amp, so it is not cut. Differential test currents go in at
* the OTA inputs, then at the outputs; the four responses give the two-port impedances, and
* the return ratio of its non-reciprocal part is T = z12 (z12 - z21) / (z11 z22 - z12^2).
iin_p 0 xconv.inp dc 0 ac {drive_in}
iin_n xconv.inn 0 dc 0 ac {drive_in}
iout_p 0 convp dc 0 ac {drive_out}
iout_n convn 0 dc 0 ac {drive_out}

.control
set num_threads=1
let pm_worst = 1000
let shown = 0

foreach hold 0 1
  alterparam slot_b = {1-$hold}

  * OPERATING POINT CHECK
  alterparam drive_in = 0
  alterparam drive_out = 0
  reset
  op
  let bias_v = v(vdd) - v(ib1)
  let cm_error = 0.5*(v(convp)+v(convn)) - v(vcmo)
  let in_error = 0.5*(v(xconv.inp)+v(xconv.inn)) - v(vcmi)
  let mid_error = v(vcmo) - 0.5*v(vdd)
  if abs(cm_error) > 0.15 or abs(in_error) > 0.02 or abs(mid_error) > 0.05 or bias_v < 0.2
    echo stage_ac: operating point off, hold $hold: output cm $&cm_error, input cm $&in_error, bias $&bias_v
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
  * The summing node leaks through the open switches, so the loop gain falls again below
  * about 100 Hz and the low-frequency gain is read at its plateau.
  let dc_gain = db(vecmax(loop_mag))
  let ugf_mhz = ugf/1e6
  if ugf > 0 and peak_real > 0
    if $hold = 0
      echo pm_amp_deg = $&margin
      echo ugf_amp_mhz = $&ugf_mhz
      echo dc_gain_amp_db = $&dc_gain
    else
      echo pm_hold_deg = $&margin
      echo ugf_hold_mhz = $&ugf_mhz
      echo dc_gain_hold_db = $&dc_gain
    end
    let shown = shown + 1
    if margin < pm_worst
      let pm_worst = margin
    end
  else
    echo stage_ac: no unity crossing, or positive feedback at the peak, hold $hold
  end
end

if shown = 2 and pm_worst > -1000
  echo pm_deg = $&pm_worst
end
.endc
.end
