offset: offset before trim, from int1's ramp with the trim code forced to 0 and then to 31
.param accel=0
.param mass_kg=2.5e-8 spring=5 gap=3.5e-6 crest=500f
csp stp mass {crest}
csn stn mass {crest}
cpad_p stp 0 1.5p
cpad_n stn 0 1.5p
cpad_m mass 0 1.5p

* TIMING
* FRAME rises 3.5 slots after time zero; the integrator resets end 10 ns after FRAME edges 6 and 17
.param tslot=244.140625n tframe={4*tslot}
.param trst1={3.5*tslot+6*tframe+10n} tcode={3.5*tslot+16*tframe+10n} trst2={3.5*tslot+17*tframe+10n}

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

* FORCED LOGIC LEVELS, 1 ns EDGES
vcal cal 0 {vdd}
vfb fben 0 0
vrd round 0 0
vt4 trim4 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt3 trim3 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt2 trim2 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt1 trim1 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vt0 trim0 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
vir intrst 0 pwl(0 {vdd} {trst1} {vdd} {trst1+1n} 0 {tcode} 0 {tcode+1n} {vdd} {trst2} {vdd} {trst2+1n} 0)

xcore vdd vss clk rst_n vref1 vref2 stp stn mass bs frame
+ trim4 trim3 trim2 trim1 trim0 round cal fben intrst readout_core
.include ../top/readout_core.spice

* RUN
.save v(frame) v(intrst) v(xcore.int1p) v(xcore.int1n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.control
set num_threads=1
* step capped at 2 ns, as in conv.ctl
tran 61.03515625n 27.35u 0 2n
linearize v(frame) v(intrst) v(xcore.int1p) v(xcore.int1n) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
let frame = v(frame)
let intrst = v(intrst)
let int1p = v(xcore.int1p)
let int1n = v(xcore.int1n)
let trim4 = v(trim4)
let trim3 = v(trim3)
let trim2 = v(trim2)
let trim1 = v(trim1)
let trim0 = v(trim0)
set wr_singlescale
set wr_vecnames
wrdata offset.txt frame intrst int1p int1n trim0 trim1 trim2 trim3 trim4
.endc
