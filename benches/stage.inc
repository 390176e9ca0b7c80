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
* A transient ramps them up from zero with VDD; an operating point takes the dc value.
vvss vss 0 0
vref1 vref1_src 0 dc {vref1} pwl(0 0 200n {vref1})
rref1 vref1_src vref1 100
cref1 vref1 0 20p
vref2 vref2_src 0 dc {vref2} pwl(0 0 200n {vref2})
rref2 vref2_src vref2 100
cref2 vref2 0 20p

* LOGIC LEVELS
* conversion with feedback on, trim code 16 and the rounding unit parked; high levels follow VDD
vcal cal 0 0
vcalb calb vdd 0
vfben fben vdd 0
vtrim4 trim4 vdd 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vround round 0 0

* BIAS
xbias vdd vss ib1 ib2 ib3 ib4 vcmi vcmo bias_gen

* EXCITATION
xdrv vdd vss vref1 vref2 stp stn calp caln ph1 ph2 pb pbn pc chop chopn cal fben sense_drive
xpair vss mass calp caln cal calb vcmi cal_pair
xtrim vdd vss vref1 mass trim4 trim3 trim2 trim1 trim0 round pb pbn chop chopn trim_dac

* CONVERTER AND DAC STAGES
xconv vdd vss mass convp convn ib1 vcmi vcmo ph1 pa pan pae ph1 ph2 charge_amp
xdac vdd vss mass dacp dacn ib2 vcmi vcmo ph2 pc pcn pce ph2 ph1 charge_amp

* FIRST INTEGRATOR
* the next stage of both: C1 samples the converter in C and D, C2 the DAC stage in A
xint1 vdd vss sum1p sum1n int1p int1n intrst intrstn ib3 vcmi vcmo ph1 ph2 sc_int cfb=800f
xint1a vdd vss convp convn sum1p sum1n ph2 ph2n ph2e pb pbn chopn chop vcmi sc_input_signed c=400f
xint1b vdd vss dacp dacn sum1p sum1n pa pan pae pb pbn fbsign fbsignn vcmi sc_input_signed c=400f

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
