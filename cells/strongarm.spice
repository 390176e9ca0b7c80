* StrongARM latch with a NOR set-reset latch that holds the bit for a frame
.subckt strongarm VDD VSS INP INN CLK CLKN CLR Q QB

* CLOCK GATE
* CLR holds the latch in precharge and clears the bit, so it never regenerates on a shorted int2
xg3 ck CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xg4 ck CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xg5 ck CLKN g5 VDD sg13_lv_pmos w=2u l=0.13u  $ series pair, sized for a 2 ns rise into the tail and precharge gates
xg6 g5 CLR VDD VDD sg13_lv_pmos w=2u l=0.13u

* LATCH
xm0 tail ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u  $ slow enough that the input pair integrates before the latch fires
xm1 dn INP tail VSS sg13_lv_nmos w=2u l=0.2u  $ int2 outputs sit near VDD/2, so NMOS inputs
xm2 dp INN tail VSS sg13_lv_nmos w=2u l=0.2u
xm3 xn xp dn VSS sg13_lv_nmos w=1u l=0.13u
xm4 xp xn dp VSS sg13_lv_nmos w=1u l=0.13u
xm5 xn xp VDD VDD sg13_lv_pmos w=1u l=0.13u
xm6 xp xn VDD VDD sg13_lv_pmos w=1u l=0.13u
xm7 xn ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xm8 xp ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xm9 dn ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xm10 dp ck VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* SET-RESET LATCH
* xn and xp each drive one inverter, so both see the same load whatever the bit. A NAND latch
* straight on xn and xp loaded them by its state and made a 20 mV input repeat the last bit.
xi1 sn xn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi2 sn xn VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xi3 sp xp VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi4 sp xp VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* Q = NOR(sp, QB, CLR) and QB = NOR(sn, Q): sn rises when INP is above INN and sets Q
xl1 Q sp VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl2 Q QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl3 Q CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl4 Q sp l4 VDD sg13_lv_pmos w=1.5u l=0.13u  $ three in series
xl5 l4 QB l5 VDD sg13_lv_pmos w=1.5u l=0.13u
xl6 l5 CLR VDD VDD sg13_lv_pmos w=1.5u l=0.13u
xl7 QB sn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl8 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl9 QB sn l9 VDD sg13_lv_pmos w=1u l=0.13u
xl10 l9 Q VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends strongarm
