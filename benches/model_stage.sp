model_stage: amplifier gains and output noise in the amplifying slots, for the behavioural model
.param accel=0
.param slot=2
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
* The converter and DAC stages are the drawn cell, whose extracted netlist is flat, so their
* OTA nodes are xota_cmc and xota_vbn, not xota.cmc.
* A CMFB control node only holds charge, so nothing sets it at DC. Each is fed through the
* inductance cmfb_hold from the level its switched capacitors settle to: output common mode
* less VCMO plus vbn. The source reads the circuit, so it sets the operating point only.
bcm_conv cm_conv 0 v=0.5*(v(convp)+v(convn))-v(vcmo)+v(xconv.xota_vbn)
lcm_conv cm_conv xconv.xota_cmc {cmfb_hold}
bcm_dac cm_dac 0 v=0.5*(v(dacp)+v(dacn))-v(vcmo)+v(xdac.xota_vbn)
lcm_dac cm_dac xdac.xota_cmc {cmfb_hold}
bcm_int1 cm_int1 0 v=0.5*(v(int1p)+v(int1n))-v(vcmo)+v(xint1.xota.vbn)
lcm_int1 cm_int1 xint1.xota.cmc {cmfb_hold}
bcm_int2 cm_int2 0 v=0.5*(v(int2p)+v(int2n))-v(vcmo)+v(xint2.xota.vbn)
lcm_int2 cm_int2 xint2.xota.cmc {cmfb_hold}

* GAIN PROBES
* A differential test current into each summing node; the amplifier's gain is its output
* over its input at 10 Hz. Every amplifier is probed at once, because in a static slot
* no switch joins one amplifier's output to another's summing node.
iin_cp 0 xconv.inp dc 0 ac 1
iin_cn xconv.inn 0 dc 0 ac 1
iin_dp 0 xdac.inp dc 0 ac 1
iin_dn xdac.inn 0 dc 0 ac 1
iin_1p 0 sum1p dc 0 ac 1
iin_1n sum1n 0 dc 0 ac 1
iin_2p 0 sum2p dc 0 ac 1
iin_2n sum2n 0 dc 0 ac 1

* NOISE INPUT
* .noise needs an input source; only output noise is used
vnoise noise_in 0 dc 0 ac 1
rnoise noise_in 0 1meg

.control
set num_threads=1

* slot B: converter and int1; slot D: DAC stage and int2
foreach this_slot 2 4
  alterparam slot = $this_slot
  reset
  op
  let hold_error = abs(v(cm_conv) - v(xconv.xota_cmc)) + abs(v(cm_dac) - v(xdac.xota_cmc))
  let hold_error = hold_error + abs(v(cm_int1) - v(xint1.xota.cmc)) + abs(v(cm_int2) - v(xint2.xota.cmc))
  let sum_error = abs(v(xconv.inp) - v(vcmi)) + abs(v(xconv.inn) - v(vcmi))
  let sum_error = sum_error + abs(v(xdac.inp) - v(vcmi)) + abs(v(xdac.inn) - v(vcmi))
  let sum_error = sum_error + abs(v(sum1p) - v(vcmi)) + abs(v(sum1n) - v(vcmi))
  let sum_error = sum_error + abs(v(sum2p) - v(vcmi)) + abs(v(sum2n) - v(vcmi))
  if hold_error > 1m or sum_error > 1m
    echo model_stage: no DC operating point in slot $this_slot
    quit 1
  end
  if $this_slot = 2
    let level = v(vcmi)
    echo vcmi_v = $&level
  end

  * GAINS
  ac dec 10 10 100
  if $this_slot = 2
    let gain = mag((v(convp) - v(convn))/(v(xconv.inp) - v(xconv.inn)))
    let gain_db = db(gain[0])
    echo conv_gain_db = $&gain_db
    let gain = mag((v(int1p) - v(int1n))/(v(sum1p) - v(sum1n)))
    let gain_db = db(gain[0])
    echo int1_gain_db = $&gain_db
  else
    let gain = mag((v(dacp) - v(dacn))/(v(xdac.inp) - v(xdac.inn)))
    let gain_db = db(gain[0])
    echo dac_gain_db = $&gain_db
    let gain = mag((v(int2p) - v(int2n))/(v(sum2p) - v(sum2n)))
    let gain_db = db(gain[0])
    echo int2_gain_db = $&gain_db
  end

  * OUTPUT NOISE
  * differential output spectra, ten points a decade from 1 Hz to 1 GHz, to files that the model fits
  foreach stage 1 2
    if $this_slot = 2
      if $stage = 1
        set name = conv
        noise v(convp, convn) vnoise dec 10 1 1g
      else
        set name = int1
        noise v(int1p, int1n) vnoise dec 10 1 1g
      end
    else
      if $stage = 1
        set name = dac
        noise v(dacp, dacn) vnoise dec 10 1 1g
      else
        set name = int2
        noise v(int2p, int2n) vnoise dec 10 1 1g
      end
    end
    setplot previous
    let density = onoise_spectrum*onoise_spectrum
    wrdata {$name}_noise.txt density
    let points = length(density)
    echo {$name}_noise_points = $&points
  end
end
quit 0
.endc
.end
