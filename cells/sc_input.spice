* Integrator input branch of fixed sign: samples INP and INN, then adds c (INP - INN) to the summing nodes
.subckt sc_input VDD VSS INP INN SP SN SMP SMPN SMPE INT INTN VCMI c=200f
.param w={sqrt(c/1.5e-3)}
xcp pr pl cap_cmim w={w} l={w}
xcn nr nl cap_cmim w={w} l={w}

* SAMPLING
* mid-rail levels: 12 kOhm at 0.54 V and 17 kOhm at worst (0.62 V) at ss_cold, 3.4 ns on 200 fF
xsp1 INP SMP pl VSS sg13_lv_nmos w=1u l=0.5u
xsp2 INP SMPN pl VDD sg13_lv_pmos w=2u l=0.5u
xsn1 INN SMP nl VSS sg13_lv_nmos w=1u l=0.5u
xsn2 INN SMPN nl VDD sg13_lv_pmos w=2u l=0.5u
* the right plates let go first, on the early edge
xvp pr SMPE VCMI VSS sg13_lv_nmos w=1u l=0.13u  $ 2.3 kOhm at VCMI, ss_cold
xvn nr SMPE VCMI VSS sg13_lv_nmos w=1u l=0.13u

* TRANSFER
* left plates shorted, so each side gives half the sample; mid-rail, sized as the sampling gates
xsh1 pl INT nl VSS sg13_lv_nmos w=1u l=0.5u
xsh2 pl INTN nl VDD sg13_lv_pmos w=2u l=0.5u
xip pr INT SN VSS sg13_lv_nmos w=2u l=0.13u
xin nr INT SP VSS sg13_lv_nmos w=2u l=0.13u

* BOTTOM PLATES
* cap_cmim carries no plate parasitic; about 5% of each capacitor is put on its driven plate
cpl pl VSS {0.05*c}
cnl nl VSS {0.05*c}
.ends sc_input
