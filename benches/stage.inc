* SENSOR
* parallel plates at d = 3.5 um, 500 fF at rest, deflected by x = m a / k
.param mass_kg=2.5e-8 spring=5 gap=3.5e-6 crest=500f
.param defl={mass_kg*accel*9.80665/spring}
.param csp={crest*gap/(gap-defl)} csn={crest*gap/(gap+defl)}
csp stp mass {csp}
csn stn mass {csn}
cpad_p stp 0 1.5p
cpad_n stn 0 1.5p
cpad_m mass 0 1.5p

* TIMING
.param tslot=244.140625n tframe={4*tslot}

* REFERENCES
vvss vss 0 0
vref1 vref1_src 0 {vref1}
rref1 vref1_src vref1 100
cref1 vref1 0 20p
vref2 vref2_src 0 {vref2}
rref2 vref2_src vref2 100
cref2 vref2 0 20p

* LOGIC LEVELS
* conversion with feedback on, trim code 16 and the rounding unit parked
vcal cal 0 0
vcalb calb 0 {vdd}
vfben fben 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vround round 0 0

* BIAS
xbias vdd vss ib1 ib2 ib3 ib4 vcmi vcmo bias_gen

* EXCITATION
xdrv vdd vss vref1 vref2 stp stn calp caln ph1 ph2 pb pbn pc chop chopn cal fben sense_drive
xpair vss mass calp caln cal calb cal_pair
xtrim vdd vss vref1 mass trim4 trim3 trim2 trim1 trim0 round pb pbn chop chopn trim_dac

* CONVERTER AND DAC STAGES
xconv vdd vss mass convp convn ib1 vcmi vcmo ph1 pa pan pae ph1 ph2 charge_amp
xdac vdd vss mass dacp dacn ib2 vcmi vcmo ph2 pc pcn pce ph2 ph1 charge_amp

* FIRST INTEGRATOR
* the next stage of both: C1 samples the converter in C and D, C2 the DAC stage in A
xint1 vdd vss convp convn dacp dacn int1p int1n chopn fbsign vdd intrst intrstn ib3 vcmi vcmo
+ ph2 ph2n ph2e pb pbn pa pan pae pb pbn ph1 ph2 sc_int ca=400f cb=400f cfb=800f

* CMFB OPERATING POINT
* A CMFB control node only holds charge, so nothing sets it at DC. Each is fed through the
* inductance cmfb_hold, which the bench sets, from the level its switched capacitors settle
* to: output common mode less VCMO plus vbn. The inductor sets the operating point and so
* the starting charge, and carries no current that matters at the frequencies or over the
* times simulated.
bcm_conv cm_conv 0 v=0.5*(v(convp)+v(convn))-v(vcmo)+v(xconv.xota.vbn)
lcm_conv cm_conv xconv.xota.cmc {cmfb_hold}
bcm_dac cm_dac 0 v=0.5*(v(dacp)+v(dacn))-v(vcmo)+v(xdac.xota.vbn)
lcm_dac cm_dac xdac.xota.cmc {cmfb_hold}
bcm_int1 cm_int1 0 v=0.5*(v(int1p)+v(int1n))-v(vcmo)+v(xint1.xota.vbn)
lcm_int1 cm_int1 xint1.xota.cmc {cmfb_hold}

* WIRING ESTIMATE
cw_mass mass 0 100f
cw_convp convp 0 30f
cw_convn convn 0 30f
cw_dacp dacp 0 30f
cw_dacn dacn 0 30f
cw_int1p int1p 0 20f
cw_int1n int1n 0 20f
cw_pa pa 0 30f
cw_pb pb 0 40f
cw_pc pc 0 30f
cw_ph1 ph1 0 40f
cw_ph2 ph2 0 40f
cw_vcmi vcmi 0 50f
cw_vcmo vcmo 0 50f
