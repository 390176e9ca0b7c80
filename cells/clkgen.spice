* Slot generator: two-bit Johnson counter, non-overlap gap, early phases, chop and frame
.subckt clkgen VDD VSS CLK RST_N PA PAN PAE PB PBN PC PCN PCE PD PDN PH1 PH1N PH2 PH2N PH2E
+ CHOP CHOPN FRAME

* INPUT BUFFER
xi1n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xi1p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u
xi2n ck clkb VSS VSS sg13_lv_nmos w=1u l=0.13u
xi2p ck clkb VDD VDD sg13_lv_pmos w=2u l=0.13u

* GAP
* en is low from each rising clock edge until the delayed inverse of CLK, t3, falls. The delay is six
* long-channel inverters, each loaded by its own 37 fF, so that every node in the chain ramps in about
* 1 ns and no slow ramp drives a fast gate. The slot gap at half supply with the core's loads is
* 5.3, 6.9 and 9.4 ns at ff_hot, tt and ss_cold (sign; at least 5 ns). The first gap delay, one slow
* ramp into a minimum inverter, gave 2 ns, and slower ramps made the simulator stop where that
* inverter switched (doc/failures/slot_gap.rst). Slow ramps never reach a clock pin: they ring
* through the threshold and clock the counter twice.
xg1 ck g1 VDD VSS clkgen_delay
xg2 g1 g2 VDD VSS clkgen_delay
xg3 g2 g3 VDD VSS clkgen_delay
xg4 g3 g4 VDD VSS clkgen_delay
xg5 g4 g5 VDD VSS clkgen_delay
xg6 g5 g6 VDD VSS clkgen_delay
xd3n t3 g6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd3p t3 g6 VDD VDD sg13_lv_pmos w=1u l=0.13u
xen1 en ck en1 VSS sg13_lv_nmos w=0.5u l=0.13u
xen2 en1 t3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xen3 en ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xen4 en t3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* RESET LEVEL
xrst rst RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xrstp rst RST_N VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* JOHNSON COUNTER: A=00 B=01 C=11 D=10 (q1 q0)
* kit flip-flops on the buffered clock: en falls one gate after it, before any flop output moves
xq0 q0 q0n ck q1n RST_N VDD VSS sg13g2_dfrbp_1
xq1 q1 q1n ck q0 RST_N VDD VSS sg13g2_dfrbp_1
* chop steps at the start of slot C, so it is steady through the next A and B
xch chop chopn q1 chopn RST_N VDD VSS sg13g2_dfrbp_1

* SLOT A (true, complement, early)
xa1 pab q1n a1 VSS sg13_lv_nmos w=0.5u l=0.13u
xa2 a1 q0n a2 VSS sg13_lv_nmos w=0.5u l=0.13u
xa3 a2 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xa4 pab q1n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xa5 pab q0n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xa6 pab en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xa7 PAE pab VSS VSS sg13_lv_nmos w=1u l=0.13u
xa8 PAE pab VDD VDD sg13_lv_pmos w=2u l=0.13u
xa9 PAN PAE VSS VSS sg13_lv_nmos w=1u l=0.13u
xa10 PAN PAE VDD VDD sg13_lv_pmos w=2u l=0.13u
xa11 PA PAN VSS VSS sg13_lv_nmos w=1u l=0.13u
xa12 PA PAN VDD VDD sg13_lv_pmos w=2u l=0.13u

* SLOT B
xb1 PBN q1n b1 VSS sg13_lv_nmos w=0.5u l=0.13u
xb2 b1 q0 b2 VSS sg13_lv_nmos w=0.5u l=0.13u
xb3 b2 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xb4 PBN q1n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xb5 PBN q0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xb6 PBN en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xb7 PB PBN VSS VSS sg13_lv_nmos w=1u l=0.13u
xb8 PB PBN VDD VDD sg13_lv_pmos w=2u l=0.13u

* SLOT C, held on in reset so that the DAC stage resets too and its summing node has a DC path
xc1n pcb q1 c1 VSS sg13_lv_nmos w=0.5u l=0.13u
xc2n c1 q0 c2 VSS sg13_lv_nmos w=0.5u l=0.13u
xc3n c2 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc4n pcb rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xc5p pcb q1 cr VDD sg13_lv_pmos w=0.5u l=0.13u
xc6p pcb q0 cr VDD sg13_lv_pmos w=0.5u l=0.13u
xc7p pcb en cr VDD sg13_lv_pmos w=0.5u l=0.13u
xc8p cr rst VDD VDD sg13_lv_pmos w=1u l=0.13u
xc9 PCE pcb VSS VSS sg13_lv_nmos w=1u l=0.13u
xc10 PCE pcb VDD VDD sg13_lv_pmos w=2u l=0.13u
xc11 PCN PCE VSS VSS sg13_lv_nmos w=1u l=0.13u
xc12 PCN PCE VDD VDD sg13_lv_pmos w=2u l=0.13u
xc13 PC PCN VSS VSS sg13_lv_nmos w=1u l=0.13u
xc14 PC PCN VDD VDD sg13_lv_pmos w=2u l=0.13u

* SLOT D
xdd1 PDN q1 dd1 VSS sg13_lv_nmos w=0.5u l=0.13u
xdd2 dd1 q0n dd2 VSS sg13_lv_nmos w=0.5u l=0.13u
xdd3 dd2 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xdd4 PDN q1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xdd5 PDN q0n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xdd6 PDN en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xdd7 PD PDN VSS VSS sg13_lv_nmos w=1u l=0.13u
xdd8 PD PDN VDD VDD sg13_lv_pmos w=2u l=0.13u

* HALF FRAMES: H1 = A or B, H2 = C or D (early too)
xh1 PH1N q1n h1 VSS sg13_lv_nmos w=0.5u l=0.13u
xh2 h1 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xh3 PH1N q1n VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh4 PH1N en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh5 PH1 PH1N VSS VSS sg13_lv_nmos w=1u l=0.13u
xh6 PH1 PH1N VDD VDD sg13_lv_pmos w=2u l=0.13u
xh7 ph2b q1 h7 VSS sg13_lv_nmos w=0.5u l=0.13u
xh8 h7 en VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xh10 ph2b q1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh11 ph2b en VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xh13 PH2E ph2b VSS VSS sg13_lv_nmos w=1u l=0.13u
xh14 PH2E ph2b VDD VDD sg13_lv_pmos w=2u l=0.13u
xh15 PH2N PH2E VSS VSS sg13_lv_nmos w=1u l=0.13u
xh16 PH2N PH2E VDD VDD sg13_lv_pmos w=2u l=0.13u
xh17 PH2 PH2N VSS VSS sg13_lv_nmos w=1u l=0.13u
xh18 PH2 PH2N VDD VDD sg13_lv_pmos w=2u l=0.13u

* CHOP AND FRAME DRIVERS
xo1 CHOPN chop VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xo2 CHOPN chop VDD VDD sg13_lv_pmos w=1u l=0.13u
xo3 CHOP CHOPN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xo4 CHOP CHOPN VDD VDD sg13_lv_pmos w=1u l=0.13u
xo5 fr q1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xo6 fr q1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xo7 FRAME fr VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xo8 FRAME fr VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* WIRE LOADS
* estimated from the floorplan: en and the counter outputs run to every slot decoder
cw_ck ck VSS 5f
cw_t3 t3 VSS 2f
cw_en en VSS 10f
cw_q0 q0 VSS 5f
cw_q0n q0n VSS 5f
cw_q1 q1 VSS 5f
cw_q1n q1n VSS 5f
cw_pab pab VSS 2f
cw_pbn PBN VSS 2f
cw_pcb pcb VSS 2f
cw_pdn PDN VSS 2f
cw_ph1n PH1N VSS 2f
cw_ph2b ph2b VSS 2f
cw_chop chop VSS 2f
cw_fr fr VSS 2f
.ends clkgen

* One stage of the gap delay: L = 0.6 um and 37 fF set about 1 ns a stage at ff 85 C, 1.4 ns at ss -40 C
.subckt clkgen_delay A Y VDD VSS
xn Y A VSS VSS sg13_lv_nmos w=0.3u l=0.6u
xp Y A VDD VDD sg13_lv_pmos w=0.6u l=0.6u
xc Y VSS cap_cmim w=5u l=5u  $ 37 fF
.ends clkgen_delay
