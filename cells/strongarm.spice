* StrongARM latch with a NAND set-reset latch that holds the bit for a frame
.subckt strongarm VDD VSS INP INN CLK CLKN CLR Q QB

* CLOCK GATE
* CLR holds the latch in precharge and clears the bit, so it never regenerates on a shorted int2
xg1 clrn CLR VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xg2 clrn CLR VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xg3 ck CLKN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xg4 ck CLR VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xg5 ck CLKN g5 VDD sg13_lv_pmos w=2u l=0.13u  $ series pair, sized for a 2 ns rise into the tail and precharge gates
xg6 g5 CLR VDD VDD sg13_lv_pmos w=2u l=0.13u

* LATCH
xm0 tail ck VSS VSS sg13_lv_nmos w=2u l=0.13u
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
* xn falls when INP is above INN, which sets Q; clrn low forces QB high and so Q low
xl1 Q xn l1 VSS sg13_lv_nmos w=0.5u l=0.13u
xl2 l1 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl3 Q xn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xl4 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xl5 QB xp l5 VSS sg13_lv_nmos w=0.5u l=0.13u
xl6 l5 Q l6 VSS sg13_lv_nmos w=0.5u l=0.13u
xl9 l6 clrn VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl7 QB xp VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xl8 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xl10 QB clrn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends strongarm
