model_offset: charge amplifier output offset with no sense or feedback charge, clocked as the DAC stage
.param tslot=244.140625n tframe={4*tslot} gap=5n edge=1n lead=1n

* SUPPLY
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0

* SUMMING NODE
* the sensor at rest with its stators held at VSS, the pad, the trim array and the wiring
cs_plus mass 0 500f
cs_minus mass 0 500f
cpad mass 0 1.5p
ctrim mass 0 88f
cwire mass 0 100f

* BIAS
* the other outputs sink into diodes like the amplifiers' own inputs
xbias vdd vss ib1 ib2 ib3 ib4 vcmi vcmo bias_gen
xl1 ib1 ib1 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xl3 ib3 ib3 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
xl4 ib4 ib4 vdd vdd sg13_lv_pmos w=30u l=2u ng=6
cw_vcmi vcmi 0 50f
cw_vcmo vcmo 0 50f

* SLOTS
* joined in C and D, reset in C; the early reset phase falls 1 ns ahead
vph1 ph1 0 pulse(0 {vdd} {gap} {edge} {edge} {2*tslot-gap-0.5n-2*edge} {tframe})
vph2 ph2 0 pulse(0 {vdd} {2*tslot+gap} {edge} {edge} {2*tslot-gap-0.5n-2*edge} {tframe})
vpc pc 0 pulse(0 {vdd} {2*tslot+gap} {edge} {edge} {tslot-gap-0.5n-2*edge} {tframe})
vpcn pcn 0 pulse({vdd} 0 {2*tslot+gap} {edge} {edge} {tslot-gap-0.5n-2*edge} {tframe})
vpce pce 0 pulse(0 {vdd} {2*tslot+gap} {edge} {edge} {tslot-gap-0.5n-2*edge-lead} {tframe})

* STAGE
xdac vdd vss mass dacp dacn ib2 vcmi vcmo ph2 pc pcn pce ph2 ph1 charge_amp
cw_dacp dacp 0 450f  $ C2 and its wiring
cw_dacn dacn 0 450f

.option method=gear reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e12
.save v(dacp) v(dacn)

.control
set num_threads=1
* twelve frames from power-up; the offset is read 3 ns before the end of slot D of the last two
tran 0.5n 11.71875u 0 2n uic
let out = v(dacp) - v(dacn)
meas tran first find out at=10.7392578125u
meas tran second find out at=11.7158203125u
let mid = 0.5*(v(dacp) + v(dacn))
meas tran level find mid at=11.7158203125u
let offset = second
let drift = abs(second - first)
echo dac_offset_v = $&offset
echo dac_offset_drift_v = $&drift
echo dac_common_mode_v = $&level
quit 0
.endc
.end
