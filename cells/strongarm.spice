* StrongARM latch with a NAND set-reset latch that holds the bit for a frame
.subckt strongarm VDD VSS INP INN CLK Q QB
xm0 tail CLK VSS VSS sg13_lv_nmos w=2u l=0.13u
xm1 dn INP tail VSS sg13_lv_nmos w=2u l=0.2u  $ int2 outputs sit near VDD/2, so NMOS inputs
xm2 dp INN tail VSS sg13_lv_nmos w=2u l=0.2u
xm3 xn xp dn VSS sg13_lv_nmos w=1u l=0.13u
xm4 xp xn dp VSS sg13_lv_nmos w=1u l=0.13u
xm5 xn xp VDD VDD sg13_lv_pmos w=1u l=0.13u
xm6 xp xn VDD VDD sg13_lv_pmos w=1u l=0.13u
xm7 xn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xm8 xp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xm9 dn CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xm10 dp CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* SET-RESET LATCH
* xn falls when INP is above INN, which sets Q
xl1 Q xn l1 VSS sg13_lv_nmos w=0.5u l=0.13u
xl2 l1 QB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl3 Q xn VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xl4 Q QB VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xl5 QB xp l5 VSS sg13_lv_nmos w=0.5u l=0.13u
xl6 l5 Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xl7 QB xp VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xl8 QB Q VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends strongarm
