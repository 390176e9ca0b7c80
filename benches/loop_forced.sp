loop_forced: the core converting at +16 g with the logic levels forced (no search, trim code 16), 20 frames
.param accel=16
.param mass_kg=2.5e-8 spring=5 gap=3.5e-6 crest=500f
.param defl={mass_kg*accel*9.80665/spring}
.param csp={crest*gap/(gap-defl)} csn={crest*gap/(gap+defl)}
csp stp mass {csp}
csn stn mass {csn}
cpad_p stp 0 1.5p
cpad_n stn 0 1.5p
cpad_m mass 0 1.5p

* TIMING
* FRAME rises 3.5 slots after time zero; the integrators are released 10 ns after FRAME edge 3
.param tslot=244.140625n tframe={4*tslot} trun={3.5*tslot+3*tframe+10n}

* SUPPLY, REFERENCES, CLOCK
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
vrst rst_n 0 pwl(0 0 {tframe/2} 0 {tframe/2+1n} {vdd})

* FORCED LOGIC LEVELS: conversion with the feedback on, trim code 16
vt4 trim4 0 {vdd}
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
vrd round 0 0
vcal cal 0 0
vfb fben 0 pwl(0 0 {trun} 0 {trun+1n} {vdd})
vir intrst 0 pwl(0 {vdd} {trun} {vdd} {trun+1n} 0)

xcore vdd vss clk rst_n vref1 vref2 stp stn mass bs frame
+ trim4 trim3 trim2 trim1 trim0 round cal fben intrst readout_core
.include ../top/readout_core.spice

* RUN
.save v(bs) v(xcore.int1p) v(xcore.int1n)
.control
set num_threads=1
* step capped at 2 ns, as in conv.ctl
tran 61.03515625n 23u 0 2n
* bits latched in the last 16 frames, sampled in the middle of slot C
let ones = 0
let k = 0
while k < 16
  let tsample = 3.5*244.140625e-9 + (7 + k)*976.5625e-9 + 122e-9
  let level = -1
  meas tran level find v(bs) at=$&tsample
  if level < 0
    echo loop_forced: no bit at $&tsample
    quit 1
  end
  if level > 0.6
    let ones = ones + 1
  end
  let k = k + 1
end
let ones_fraction = ones/16
echo ones_fraction = $&ones_fraction
meas tran int1_first_v find v(xcore.int1p,xcore.int1n) at=7.8u
meas tran int1_last_v find v(xcore.int1p,xcore.int1n) at=22.4u
.endc
