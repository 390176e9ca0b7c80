bias_gen start-up on a fast and a slow supply ramp

* SUPPLIES
* 100 us is the slow end of a regulator soft start into a few uF of decoupling. The core settles in
* about 2 us, so this ramp is quasi-static for the start-up circuit.
.param fastramp=1u slowramp=100u
vfast supplyfast 0 pwl(0 0 {fastramp} {vdd})
rfast supplyfast vddfast 1
vslow supplyslow 0 pwl(0 0 {slowramp} {vdd})
rslow supplyslow vddslow 1
.csparam vnom={vdd}

* FAST RAMP
xfast vddfast 0 ibf1 ibf2 ibf3 ibf4 vcmif vcmof bias_gen
xloadf1 loadf1 loadf1 vddfast vddfast sg13_lv_pmos w=2u l=2u
vsensefast1 loadf1 ibf1 0
xloadf2 loadf2 loadf2 vddfast vddfast sg13_lv_pmos w=2u l=2u
vsensefast2 loadf2 ibf2 0
xloadf3 loadf3 loadf3 vddfast vddfast sg13_lv_pmos w=2u l=2u
vsensefast3 loadf3 ibf3 0
xloadf4 loadf4 loadf4 vddfast vddfast sg13_lv_pmos w=2u l=2u
vsensefast4 loadf4 ibf4 0
cvcmif vcmif 0 2p
cvcmof vcmof 0 2p

* SLOW RAMP
xslow vddslow 0 ibs1 ibs2 ibs3 ibs4 vcmis vcmos bias_gen
xloads1 loads1 loads1 vddslow vddslow sg13_lv_pmos w=2u l=2u
vsenseslow1 loads1 ibs1 0
xloads2 loads2 loads2 vddslow vddslow sg13_lv_pmos w=2u l=2u
vsenseslow2 loads2 ibs2 0
xloads3 loads3 loads3 vddslow vddslow sg13_lv_pmos w=2u l=2u
vsenseslow3 loads3 ibs3 0
xloads4 loads4 loads4 vddslow vddslow sg13_lv_pmos w=2u l=2u
vsenseslow4 loads4 ibs4 0
cvcmis vcmis 0 2p
cvcmos vcmos 0 2p

.save v(vddfast) v(vddslow) v(vcmis) v(vcmos) i(vslow)
.save i(vsensefast1) i(vsensefast2) i(vsensefast3) i(vsensefast4)
.save i(vsenseslow1) i(vsenseslow2) i(vsenseslow3) i(vsenseslow4)

.control
set num_threads=1
tran 10n 140u 0 20n

* SETTLING PER RAMP AND OUTPUT
* The last exit from the 2% band is read from the vectors, not from meas, and settle_us is printed
* only when all eight outputs were measured, carry current and are steady over the last 5 us.
let last = length(time) - 1
let tail = time gt (time[last] - 5u)
let settle_us = 0
let measured = 0
let failed = 0
foreach ramp fast slow
  let supply = v(vdd$ramp)
  if supply[last] lt 0.9*vnom
    echo "error: the $ramp supply never passes 90%"
    let failed = 1
  end
  let t90 = vecmax(time*(supply lt 0.9*vnom))
  foreach k 1 2 3 4
    let current = i(vsense$ramp$k)
    let final = current[last]
    if abs(final) lt 1e-6
      echo "error: output $k on the $ramp ramp carries no current"
      let failed = 1
    end
    if vecmax(abs(current - final)*tail) gt 0.002*abs(final)
      echo "error: output $k on the $ramp ramp still drifts at the end"
      let failed = 1
    end
    let leave = vecmax(time*(abs(current - final) gt 0.02*abs(final)))
    let settle = (leave - t90)*1e6
    let settle_us = settle_us + (settle gt settle_us)*(settle - settle_us)
    let measured = measured + 1
  end
end

* FINAL VALUES, SLOW RAMP
let ib1_ua = i(vsenseslow1)[last]*1e6
let ib2_ua = i(vsenseslow2)[last]*1e6
let ib3_ua = i(vsenseslow3)[last]*1e6
let ib4_ua = i(vsenseslow4)[last]*1e6
let vcmi_v = v(vcmis)[last]
let vcmo_v = v(vcmos)[last]
let supply_ua = -i(vslow)[last]*1e6 - ib1_ua - ib2_ua - ib3_ua - ib4_ua
print ib1_ua ib2_ua ib3_ua ib4_ua vcmi_v vcmo_v supply_ua
if failed eq 0 and measured eq 8
  print settle_us
end
.endc
.end
