amp_ac: charge amplifier loop gain in its amplifying state, on the sensor and pads alone
.param tslot=244.140625n tframe={4*tslot}
.param drive_in=0 drive_out=0
.param sum_p=0 sum_n=0 cmc_level=0

* SUPPLY AND BIAS
* The cell is judged alone, so the bench stands in for bias_gen: its typical 13 uA at every corner,
* and the two references at their fractions of VDD behind 100 Ohm.
vvdd vdd 0 dc {vdd} pwl(0 0 200n {vdd})
vvss vss 0 0
iib ib1 0 dc 13u pwl(0 0 200n 13u)
vvcmi vcmi_src 0 dc {vdd*5/24} pwl(0 0 200n {vdd*5/24})
rvcmi vcmi_src vcmi 100
vvcmo vcmo_src 0 dc {vdd/2} pwl(0 0 200n {vdd/2})
rvcmo vcmo_src vcmo 100

* SENSOR AT REST
* The stators sit on vref2 through the drivers' output resistance, so the mass sees both plates.
vstator stator_src 0 dc {vref2} pwl(0 0 200n {vref2})
rstp stator_src stp 100
rstn stator_src stn 100
csp stp mass 500f
csn stn mass 500f
cpad_p stp 0 1.5p
cpad_n stn 0 1.5p
cpad_m mass 0 1.5p
cw_mass mass 0 100f

* AMPLIFIER
* Slot A resets it, slot B amplifies with the mass joined; C and D stand for the hold, when the CMFB
* capacitors are refreshed. The outputs carry their wiring and the open input switches of int1.
xamp vdd vss mass outp outn ib1 vcmi vcmo ph1 pa pan pae ph1 ph2 charge_amp
cw_outp outp 0 60f
cw_outn outn 0 60f

* SLOT SIGNALS
* As in the converter stage: from half a frame after power-up, 5 ns gaps after each edge, 1 ns edges,
* the early phase 1 ns ahead. The dc levels are those of slot B.
.param nonoverlap=5n edge=1n lead=1n clocked={tframe/2}
.param up0={nonoverlap} up1={tslot+nonoverlap} up2={2*tslot+nonoverlap} up3={3*tslot+nonoverlap}
.param down0={tslot-0.5n-edge} down1={2*tslot-0.5n-edge} down2={3*tslot-0.5n-edge} down3={4*tslot-0.5n-edge}
vpa pa 0 dc 0 pwl(0 0 {up0} 0 {up0+edge} {vdd} {down0} {vdd} {down0+edge} 0 {tframe} 0) r=0 td={clocked}
vpan pan 0 dc {vdd} pwl(0 {vdd} {up0} {vdd} {up0+edge} 0 {down0} 0 {down0+edge} {vdd} {tframe} {vdd}) r=0 td={clocked}
vpae pae 0 dc 0 pwl(0 0 {up0} 0 {up0+edge} {vdd} {down0-lead} {vdd} {down0-lead+edge} 0 {tframe} 0) r=0 td={clocked}
vph1 ph1 0 dc {vdd} pwl(0 0 {up0} 0 {up0+edge} {vdd} {down0} {vdd} {down0+edge} 0
+ {up1} 0 {up1+edge} {vdd} {down1} {vdd} {down1+edge} 0 {tframe} 0) r=0 td={clocked}
vph2 ph2 0 dc 0 pwl(0 0 {up2} 0 {up2+edge} {vdd} {down2} {vdd} {down2+edge} 0
+ {up3} 0 {up3+edge} {vdd} {down3} {vdd} {down3+edge} 0 {tframe} 0) r=0 td={clocked}

* OPERATING POINT
* The summing nodes and the CMFB node hold only charge. Each gets a DC path through 1 TH, open at
* every analysed frequency, to the level that the transient left it at in slot B.
.option rshunt=1e12
vsum_p sum_p 0 dc {sum_p} pwl(0 0)
lsum_p sum_p xamp.inp 1e12
vsum_n sum_n 0 dc {sum_n} pwl(0 0)
lsum_n sum_n xamp.inn 1e12
vcmc cmc_level 0 dc {cmc_level} pwl(0 0)
lcmc cmc_level xamp.xota.cmc 1e12

* LOOP GAIN PROBES
* differential test currents at the OTA inputs, then at the outputs
iin_p 0 xamp.inp dc 0 ac {drive_in}
iin_n xamp.inn 0 dc 0 ac {drive_in}
iout_p 0 outp dc 0 ac {drive_out}
iout_n outn 0 dc 0 ac {drive_out}

.option method=trap reltol=1e-3 vntol=1e-5 abstol=1e-10
.save v(outp) v(outn) v(xamp.inp) v(xamp.inn) v(xamp.xota.cmc)

.control
set num_threads=1

* LEVELS
* eight frames from power-up, read 3 ns before the end of slot B of the last
tran 0.1n 7.8125e-6 0 1n uic
let at = 7.8125e-6 - 3e-9
let out_cm = 0.5*(v(outp) + v(outn))
meas tran level find v(xamp.xota.cmc) at=$&at
alterparam cmc_level = $&level
meas tran level find v(xamp.inp) at=$&at
alterparam sum_p = $&level
meas tran level find v(xamp.inn) at=$&at
alterparam sum_n = $&level
meas tran level find out_cm at=$&at
set cm_tran = $&level

* OPERATING POINT CHECK
reset
op
let cm_error = 0.5*(v(outp) + v(outn)) - $cm_tran
echo amp_ac: output common mode off the transient by $&cm_error V
set fine = 0
if abs(cm_error) < 0.03
  set fine = 1
end

* INPUT AND OUTPUT DRIVES
alterparam drive_in = 1
reset
ac dec 40 10 10g
set input_plot = $curplot
let vin = v(xamp.inp) - v(xamp.inn)
let vout = v(outp) - v(outn)
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac dec 40 10 10g
let z11 = {$input_plot}.vin
let z21 = {$input_plot}.vout
let z12 = v(xamp.inp) - v(xamp.inn)
let z22 = v(outp) - v(outn)
* return ratio of the non-reciprocal part, and the amplifier's own gain over the feedback factor z12/z22
let loop = z12*(z12 - z21)/(z11*z22 - z12*z12)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
let gain_mag = mag(loop*z22/z12)

* MARGIN
meas ac ugf when loop_mag=1 fall=1
meas ac phase_ugf find loop_phase at=$&ugf
meas ac ugf_last when loop_mag=1 fall=last
meas ac phase_last find loop_phase at=$&ugf_last
let at_peak = loop_mag >= vecmax(loop_mag)
let peak_real = mean(real(loop)*at_peak)
let pm = 180 + min(phase_ugf, phase_last)
let gain = db(mean(gain_mag*at_peak)*length(gain_mag))
let ugf_mhz = ugf/1e6
* a wrong operating point or positive feedback at the peak leaves the figures out
if $fine = 1 and peak_real > 0
  echo pm_deg = $&pm
  echo ugf_mhz = $&ugf_mhz
  echo gain_db = $&gain
else
  echo amp_ac: operating point off, or positive feedback where the loop gain peaks
end
.endc
.end
