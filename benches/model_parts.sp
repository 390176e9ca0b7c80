model_parts: comparator offset and bias resistor noise, for the behavioural model
.param tclk=976.5625n nclk=32 span=48m vcm={vdd/2}

* SUPPLY
vvdd vdd 0 dc {vdd}
vvss vss 0 0

* COMPARATOR
* The differential input ramps from -span/2 to +span/2 over nclk frames, about a common mode of
* VDD/2 as int2 leaves it, and the latch evaluates in the first slot of each frame. The model
* reads each decision from the record and takes the threshold that the fewest of them contradict.
vclk clk 0 pulse(0 {vdd} 10n 1n 1n {tclk/4-1n} {tclk})
vclkn clkn 0 pulse({vdd} 0 10n 1n 1n {tclk/4-1n} {tclk})
vclr clr 0 0
vdiff diff 0 pwl(0 {-span/2} {nclk*tclk} {span/2})
bip inp 0 v={vcm + 0.5*v(diff)}
bin inn 0 v={vcm - 0.5*v(diff)}
rip inp inp_pin 1k
rin inn inn_pin 1k
xcmp vdd vss inp_pin inn_pin clk clkn clr q qb strongarm
cq q 0 5f
cqb qb 0 5f

* BIAS RESISTORS
* each carries 1 uA; its noise at 1 kHz is compared with that of an ideal resistor, 4kTR
iri 0 ria dc 1u ac 1
rri ria 0 1meg
irp 0 rpa dc 1u ac 1
xrp rpa 0 vss rppd w=1u l=20.2u
irh 0 rha dc 1u ac 1
xrh rha 0 vss rhigh w=1u l=7.3u b=1

.control
set num_threads=1
op
let r_value = v(rpa)/1u
set r_rppd = $&r_value
let r_value = v(rha)/1u
set r_rhigh = $&r_value

noise v(ria) iri dec 1 1k 10k
setplot previous
let kt4 = onoise_spectrum[0]^2/1meg
set four_kt = $&kt4
noise v(rpa) irp dec 1 1k 10k
setplot previous
let ratio = onoise_spectrum[0]^2/($four_kt*$r_rppd)
echo rppd_noise_ratio = $&ratio
noise v(rha) irh dec 1 1k 10k
setplot previous
let ratio = onoise_spectrum[0]^2/($four_kt*$r_rhigh)
echo rhigh_noise_ratio = $&ratio

* 32 frames, the span and the ramp as in the netlist. The step is held to 0.25 ns: with 1 ns steps the
* latch's decisions at ff_hot on a 20 mV input came out at random.
tran 1n 31.25u 0 0.25n
set wr_singlescale
set wr_vecnames
let q_out = v(q)
let input = v(diff)
wrdata comparator.txt q_out input
quit 0
.endc
.end
