ota_cm_settle: output common mode of ota_fc from power-up, in a switched-capacitor loop
* signoff supplies the models, temperature, vdd and cells, as for every bench
.param frames=30
.param tslot=244.140625n tframe={4*tslot} gap=5n edge=1n
.param step=0.1  $ input step per side in the amplifying slots

* SUPPLY
* VDD ramps from zero, so every node starts from the trivial operating point and nothing is held
vsupply supply 0 pwl(0 0 200n {vdd})
rsupply supply vdd 1

* BIAS
xbias vdd 0 ib1 ib2 ib3 ib4 vcmi vcmo bias_gen
xload2 ib2 ib2 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xload3 ib3 ib3 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xload4 ib4 ib4 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
cw_vcmi vcmi 0 50f
cw_vcmo vcmo 0 50f

* PHASES
* reset in slot A, amplify in B to D; the CMFB senses on PH2 (C, D) and refreshes on PH1 (A, B)
vreset reset 0 pulse(0 {vdd} {gap} {edge} {edge} {tslot-2*gap} {tframe})
vresetn resetn 0 pulse({vdd} 0 {gap} {edge} {edge} {tslot-2*gap} {tframe})
vph1 ph1 0 pulse(0 {vdd} {gap} {edge} {edge} {2*tslot-2*gap} {tframe})
vph2 ph2 0 pulse(0 {vdd} {2*tslot+gap} {edge} {edge} {2*tslot-2*gap} {tframe})
vin_p drive_p 0 pulse(0 {step} {tslot+gap} {edge} {edge} {3*tslot-2*gap} {tframe})
vin_n drive_n 0 pulse(0 {-step} {tslot+gap} {edge} {edge} {3*tslot-2*gap} {tframe})

* AMPLIFIER WITH CAPACITIVE FEEDBACK
* Gain of 1 from each input capacitor, so the outputs step by 0.2 V differential in slots B to D.
xota vdd 0 inp inn outp outn ib1 vcmo ph1 ph2 ota_fc
xcinp drive_p inn cap_cmim w=25.7u l=25.7u  $ 1 pF
xcinn drive_n inp cap_cmim w=25.7u l=25.7u
xcfp inn outp cap_cmim w=25.7u l=25.7u  $ 1 pF
xcfn inp outn cap_cmim w=25.7u l=25.7u
cloadp outp 0 1.1p
cloadn outn 0 1.1p
cw_inp inp 0 20f
cw_inn inn 0 20f

* RESET SWITCHES
* summing nodes to VCMI, outputs shorted to each other so the CMFB alone sets their level
xrs_inp inp reset vcmi 0 sg13_lv_nmos w=2u l=0.13u
xrs_inn inn reset vcmi 0 sg13_lv_nmos w=2u l=0.13u
xro_n outp reset outn 0 sg13_lv_nmos w=1u l=0.5u  $ L = 0.5 um, so the short conducts at mid-rail at ss_cold
xro_p outp resetn outn vdd sg13_lv_pmos w=2u l=0.13u

.save v(outp) v(outn) v(vcmo) v(vdd) v(xota.cmc)
.csparam frame_count={frames} frame_time={tframe} stop_time={frames*tframe}

.control
set num_threads=1
tran 1n $&stop_time 0 2n

* COMMON MODE IN EACH FRAME
* read 10 ns before the end of PH2, where the outputs hold their amplified value
let error_mv = 1e3*(0.5*(v(outp) + v(outn)) - v(vcmo))
let diff_v = v(outp) - v(outn)
let frame_error = vector(frame_count)
let index = 1
while index < frame_count
  let at_time = index*frame_time - 10n
  let sample = 0
  meas tran sample find error_mv at=$&at_time
  let frame_error[index] = sample
  echo frame $&index cm error $&sample mV
  let index = index + 1
end

* SETTLING
* the first frame from which the common mode stays within 1 mV of its last value
let final_mv = frame_error[frame_count - 1]
let settled_frame = frame_count - 1
let index = frame_count - 1
while index > 0
  if abs(frame_error[index] - final_mv) > 1
    break
  end
  let settled_frame = index
  let index = index - 1
end
let diff_end = 0
let at_time = (frame_count - 1)*frame_time - 10n
meas tran diff_end find diff_v at=$&at_time
echo cm_error_mv = $&final_mv
echo cm_settled_frame = $&settled_frame
echo out_diff_v = $&diff_end
.endc
.end
