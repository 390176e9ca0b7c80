loops: integrator loop gains in their integrating slots and the four CMFB loops with PH2 closed
.param accel=16
.param slot=2 probe=1 port=1
.param cmfb_hold=1e12  $ its resonance with a CMFB node falls below 1 Hz
.include stage.inc

* SECOND INTEGRATOR AND COMPARATOR
xint2 vdd vss sum2p sum2n int2p int2n intrst intrstn ib4 vcmi vcmo ph1 ph2 sc_int cfb=400f
xint2a vdd vss int1p int1n sum2p sum2n pc pcn pce pd pdn vcmi sc_input c=200f
xint2b vss vref2 vss sum2p sum2n pc pce pd bit bitn fben vcmi sc_input_dac c=100f
* The comparator is held in precharge, because a latch deciding between equal inputs has
* no DC solution; it loads int2 as it does outside slot A.
xcmp vdd vss int2p int2n vss vdd vdd bit bitn strongarm
cw_int2p int2p 0 20f
cw_int2n int2n 0 20f
cw_pd pd 0 20f

* SLOT LEVELS
* slot 1 to 4 is A to D
.param in_a={slot==1 ? 1 : 0} in_b={slot==2 ? 1 : 0} in_c={slot==3 ? 1 : 0} in_d={slot==4 ? 1 : 0}
vpa pa 0 {vdd*in_a}
vpan pan 0 {vdd*(1-in_a)}
vpae pae 0 {vdd*in_a}
vpb pb 0 {vdd*in_b}
vpbn pbn 0 {vdd*(1-in_b)}
vpc pc 0 {vdd*in_c}
vpcn pcn 0 {vdd*(1-in_c)}
vpce pce 0 {vdd*in_c}
vpd pd 0 {vdd*in_d}
vpdn pdn 0 {vdd*(1-in_d)}
vph1 ph1 0 {vdd*(in_a+in_b)}
vph2 ph2 0 {vdd*(in_c+in_d)}
vph2n ph2n 0 {vdd*(in_a+in_b)}
vph2e ph2e 0 {vdd*(in_c+in_d)}
vchop chop 0 0
vchopn chopn 0 {vdd}
vintrst intrst 0 0
vintrstn intrstn 0 {vdd}
vfbsign fbsign 0 0
vfbsignn fbsignn 0 {vdd}
vvdd vdd 0 {vdd}

* OPERATING POINT
* Plates that no switch holds in a slot float at DC. 1 TOhm from every node to ground gives
* them a level and is negligible above 100 Hz.
.option rshunt=1e12
* The summing nodes hold only charge. Each gets a DC path to VCMI through 1 TH, which is
* open at every analysed frequency.
lsum_cp vcmi xconv.inp 1e12
lsum_cn vcmi xconv.inn 1e12
lsum_dp vcmi xdac.inp 1e12
lsum_dn vcmi xdac.inn 1e12
lsum_1p vcmi sum1p 1e12
lsum_1n vcmi sum1n 1e12
lsum_2p vcmi sum2p 1e12
lsum_2n vcmi sum2n 1e12
* CMFB OPERATING POINT
* A CMFB control node only holds charge, so nothing sets it at DC. Each is fed through the
* inductance cmfb_hold from the level its switched capacitors settle to: output common mode
* less VCMO plus vbn. The source reads the circuit, so it sets the operating point only.
bcm_conv cm_conv 0 v=0.5*(v(convp)+v(convn))-v(vcmo)+v(xconv.xota.vbn)
lcm_conv cm_conv xconv.xota.cmc {cmfb_hold}
bcm_dac cm_dac 0 v=0.5*(v(dacp)+v(dacn))-v(vcmo)+v(xdac.xota.vbn)
lcm_dac cm_dac xdac.xota.cmc {cmfb_hold}
bcm_int1 cm_int1 0 v=0.5*(v(int1p)+v(int1n))-v(vcmo)+v(xint1.xota.vbn)
lcm_int1 cm_int1 xint1.xota.cmc {cmfb_hold}
bcm_int2 cm_int2 0 v=0.5*(v(int2p)+v(int2n))-v(vcmo)+v(xint2.xota.vbn)
lcm_int2 cm_int2 xint2.xota.cmc {cmfb_hold}

* LOOP GAIN PROBES
* No loop is cut. Test currents go in at the loop input (summing nodes, or the CMFB control
* node cmc), then at the outputs (differential, or both alike); the four responses give the
* two-port impedances, and the return ratio of its non-reciprocal part is
* T = z12 (z12 - z21) / (z11 z22 - z12^2).
* probe 1 and 2: int1 and int2 differential; 3 to 6: CMFB of converter, DAC stage, int1, int2
.param in1={port==1 ? 1 : 0} out1={port==2 ? 1 : 0}
iin1p 0 sum1p dc 0 ac {probe==1 ? in1 : 0}
iin1n sum1n 0 dc 0 ac {probe==1 ? in1 : 0}
iout1p 0 int1p dc 0 ac {probe==1 ? out1 : 0}
iout1n int1n 0 dc 0 ac {probe==1 ? out1 : 0}
iin2p 0 sum2p dc 0 ac {probe==2 ? in1 : 0}
iin2n sum2n 0 dc 0 ac {probe==2 ? in1 : 0}
iout2p 0 int2p dc 0 ac {probe==2 ? out1 : 0}
iout2n int2n 0 dc 0 ac {probe==2 ? out1 : 0}
icm_conv 0 xconv.xota.cmc dc 0 ac {probe==3 ? in1 : 0}
icm_convp 0 convp dc 0 ac {probe==3 ? out1/2 : 0}
icm_convn 0 convn dc 0 ac {probe==3 ? out1/2 : 0}
icm_dac 0 xdac.xota.cmc dc 0 ac {probe==4 ? in1 : 0}
icm_dacp 0 dacp dc 0 ac {probe==4 ? out1/2 : 0}
icm_dacn 0 dacn dc 0 ac {probe==4 ? out1/2 : 0}
icm_int1 0 xint1.xota.cmc dc 0 ac {probe==5 ? in1 : 0}
icm_int1p 0 int1p dc 0 ac {probe==5 ? out1/2 : 0}
icm_int1n 0 int1n dc 0 ac {probe==5 ? out1/2 : 0}
icm_int2 0 xint2.xota.cmc dc 0 ac {probe==6 ? in1 : 0}
icm_int2p 0 int2p dc 0 ac {probe==6 ? out1/2 : 0}
icm_int2n 0 int2n dc 0 ac {probe==6 ? out1/2 : 0}

.control
set num_threads=1

* CASES
* int1 integrates in B and int2 in D. Each CMFB is taken in both slots of its PH2: the DAC
* stage's PH2 is A and B, every other amplifier's is C and D.
compose case_slot values 2 4 3 4 1 2 3 4 3 4
compose case_probe values 1 2 3 3 4 4 5 5 6 6
let margin = vector(10)
let crossing = vector(10)
let found = vector(10)
let ota_gain = vector(10)
let point_valid = vector(10)

let index = 0
while index < 10
  let this_slot = case_slot[index]
  let this_probe = case_probe[index]
  alterparam slot = $&this_slot
  alterparam probe = $&this_probe

  * OPERATING POINT CHECK
  * When gmin and source stepping fail, ngspice silently takes a transient operating point. The
  * 1 TH holds carry no current in it, so the summing nodes and CMFB nodes sit wherever the
  * transient left them and the loop gains are read around a wrong point. In a true DC solution
  * every hold inductor has zero volts across it.
  alterparam port = 1
  reset
  op
  let hold_error = abs(v(cm_conv) - v(xconv.xota.cmc)) + abs(v(cm_dac) - v(xdac.xota.cmc))
  let hold_error = hold_error + abs(v(cm_int1) - v(xint1.xota.cmc)) + abs(v(cm_int2) - v(xint2.xota.cmc))
  let sum_error = abs(v(xconv.inp) - v(vcmi)) + abs(v(xconv.inn) - v(vcmi))
  let sum_error = sum_error + abs(v(xdac.inp) - v(vcmi)) + abs(v(xdac.inn) - v(vcmi))
  let sum_error = sum_error + abs(v(sum1p) - v(vcmi)) + abs(v(sum1n) - v(vcmi))
  let sum_error = sum_error + abs(v(sum2p) - v(vcmi)) + abs(v(sum2n) - v(vcmi))
  let point_valid[index] = 1
  if hold_error > 1m or sum_error > 1m
    echo loops: no DC operating point in case $&index: holds off by $&hold_error V, summing nodes by $&sum_error V
    let point_valid[index] = 0
  end

  reset
  ac dec 40 10 10g
  set input_plot = $curplot
  let in_diff = v(sum1p) - v(sum1n)
  let out_diff = v(int1p) - v(int1n)
  if this_probe = 2
    let in_diff = v(sum2p) - v(sum2n)
    let out_diff = v(int2p) - v(int2n)
  end
  if this_probe = 3
    let in_diff = v(xconv.xota.cmc)
    let out_diff = 0.5*(v(convp) + v(convn))
  end
  if this_probe = 4
    let in_diff = v(xdac.xota.cmc)
    let out_diff = 0.5*(v(dacp) + v(dacn))
  end
  if this_probe = 5
    let in_diff = v(xint1.xota.cmc)
    let out_diff = 0.5*(v(int1p) + v(int1n))
  end
  if this_probe = 6
    let in_diff = v(xint2.xota.cmc)
    let out_diff = 0.5*(v(int2p) + v(int2n))
  end

  alterparam port = 2
  reset
  ac dec 40 10 10g
  let z12 = v(sum1p) - v(sum1n)
  let z22 = v(int1p) - v(int1n)
  if this_probe = 2
    let z12 = v(sum2p) - v(sum2n)
    let z22 = v(int2p) - v(int2n)
  end
  if this_probe = 3
    let z12 = v(xconv.xota.cmc)
    let z22 = 0.5*(v(convp) + v(convn))
  end
  if this_probe = 4
    let z12 = v(xdac.xota.cmc)
    let z22 = 0.5*(v(dacp) + v(dacn))
  end
  if this_probe = 5
    let z12 = v(xint1.xota.cmc)
    let z22 = 0.5*(v(int1p) + v(int1n))
  end
  if this_probe = 6
    let z12 = v(xint2.xota.cmc)
    let z22 = 0.5*(v(int2p) + v(int2n))
  end
  let z11 = {$input_plot}.in_diff
  let z21 = {$input_plot}.out_diff
  * the amplifier's own gain, its output over its input at 10 Hz, the lowest analysed frequency
  let own_gain = mag(z21/z11)
  let ota_gain[index] = db(own_gain[0])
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
  if ugf > 0 and peak_real > 0 and point_valid[index] = 1
    let margin[index] = 180 + min(phase_ugf, phase_last)
    let crossing[index] = ugf/1e6
    let found[index] = 1
  else
    echo loops: no unity crossing, or positive feedback at the peak in case $&index
  end
  let index = index + 1
end

* FIGURES
if found[0] = 1
  let int1_pm = margin[0]
  let int1_ugf = crossing[0]
  let int1_gain = ota_gain[0]
  echo int1_pm_deg = $&int1_pm
  echo int1_ugf_mhz = $&int1_ugf
  echo int1_gain_db = $&int1_gain
end
if found[1] = 1
  let int2_pm = margin[1]
  let int2_ugf = crossing[1]
  let int2_gain = ota_gain[1]
  echo int2_pm_deg = $&int2_pm
  echo int2_ugf_mhz = $&int2_ugf
  echo int2_gain_db = $&int2_gain
end
let amplifier = 0
let cm_all = 1
let cm_worst = 1000
let cm_worst_ugf = 0
while amplifier < 4
  let first = 2 + 2*amplifier
  let second = first + 1
  if found[first] = 1 and found[second] = 1
    let pick = first
    if margin[second] < margin[first]
      let pick = second
    end
    let amp_pm = margin[pick]
    let amp_ugf = crossing[pick]
    if amplifier = 0
      echo conv_cm_pm_deg = $&amp_pm
      echo conv_cm_ugf_mhz = $&amp_ugf
    end
    if amplifier = 1
      echo dac_cm_pm_deg = $&amp_pm
      echo dac_cm_ugf_mhz = $&amp_ugf
    end
    if amplifier = 2
      echo int1_cm_pm_deg = $&amp_pm
      echo int1_cm_ugf_mhz = $&amp_ugf
    end
    if amplifier = 3
      echo int2_cm_pm_deg = $&amp_pm
      echo int2_cm_ugf_mhz = $&amp_ugf
    end
    if amp_pm < cm_worst
      let cm_worst = amp_pm
      let cm_worst_ugf = amp_ugf
    end
  else
    let cm_all = 0
  end
  let amplifier = amplifier + 1
end
if cm_all = 1
  echo cm_pm_deg = $&cm_worst
  echo cm_ugf_mhz = $&cm_worst_ugf
end
.endc
.end
