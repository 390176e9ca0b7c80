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
.param tslot=244.140625n tframe={4*tslot} trelease={tframe/2}

* SUPPLY, REFERENCES, CLOCK
* supplies and references ramp up from zero in 200 ns, so the run starts from power-up
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0
vref1 vref1_src 0 pwl(0 0 200n {vref1})
rref1 vref1_src vref1 100
cref1 vref1 0 20p
vref2 vref2_src 0 pwl(0 0 200n {vref2})
rref2 vref2_src vref2 100
cref2 vref2 0 20p
vclk clk_src 0 pulse(0 {vdd} {tslot/2} 1n 1n {tslot/2-1n} {tslot})
rclk clk_src clk 50
* pin, bond wire, package and board: the clock pin is not a bare gate behind 50 Ohm
cpad_clk clk 0 10p
* rst_n is pulsed at the start so that the logic sees a reset edge, and released midway between clock edges
vrst rst_n 0 pwl(0 0 2n 0 3n {vdd} 5n {vdd} 6n 0 {trelease} 0 {trelease+1n} {vdd})

* CORE
xcore vdd vss clk rst_n vref1 vref2 stp stn mass bs frame
+ trim4 trim3 trim2 trim1 trim0 round cal fben intrst readout_core

* LOGIC
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2})
aadc [frame rst_n bs tmode0 tmode1] [d_frame d_rst_n d_comp d_tmode0 d_tmode1] to_digital
.model cal_ctrl_model d_cosim(simulation="$ROOT/build/cosim/cal_ctrl.so")
acal [d_tmode1 d_tmode0 d_comp d_rst_n d_frame]
+ [d_done d_intrst d_fben d_cal d_round d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] cal_ctrl_model
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
adac [d_done d_intrst d_fben d_cal d_round d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+ [done intrst fben cal round trim4 trim3 trim2 trim1 trim0] to_analog
cdone done 0 10f
