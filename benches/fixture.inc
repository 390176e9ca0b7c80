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

* SUPPLY AND REFERENCES
* supplies and references ramp up from zero in 200 ns, so the run starts from power-up
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0
vref1 vref1_src 0 pwl(0 0 200n {vref1})
rref1 vref1_src vref1 100
cref1 vref1 0 20p
vref2 vref2_src 0 pwl(0 0 200n {vref2})
rref2 vref2_src vref2 100
cref2 vref2 0 20p

* CLOCK
* pin, bond wire, package and board: the clock pin is not a bare gate behind 50 Ohm
vclk clk_src 0 pulse(0 {vdd} {tslot/2} 1n 1n {tslot/2-1n} {tslot})
rclk clk_src clk 50
cpad_clk clk 0 10p

* STEP CONTROL
* Device currents converge to 0.1 nA, not 1 pA. At 1 pA, seven of seven whole-circuit runs at tt
* stopped on a time step too small 52 to 88 us in, each about 3 ns after a rising clock edge; at
* 0.1 nA they stopped there later, 84 to 266 us in. Those stops came where clkgen's first gap delay
* drove a minimum inverter from a slow ramp; its gap delay is now a chain of six long-channel stages
* (doc/failures/slot_gap.rst). The long runs add the breakpoints of slot_edges.inc.
.options abstol=1e-10
* Breakpoints every 2 ns through the first 300 ns hold the step short on the power-up ramp.
* With KLU and 5 ns steps there, Newton failed at ss_cold while the devices turned on.
* After it the step is capped at 30 ns between the edges.
vmark mark 0 pulse(0 1 0 2n 2n 2n 8n 38)
rmark mark 0 1k
* Breakpoints every 0.25 ns through the first 2 ns of each rising clock edge. With longer steps
* there the slot counter's flip-flops took each other's new outputs at ff_hot, a race that a
* 2 ns step cap does not show.
vmark_edge1 mark_edge1 0 pulse(0 1 {tslot/2} 0.25n 0.25n 0.25n {tslot})
rmark_edge1 mark_edge1 0 1k
vmark_edge2 mark_edge2 0 pulse(0 1 {tslot/2+1n} 0.25n 0.25n 0.25n {tslot})
rmark_edge2 mark_edge2 0 1k
