* Integrator input branch whose sign is set by crossing the right plates: straight while SIGN is low
.subckt sc_input_signed VDD VSS INP INN SP SN SMP SMPN SMPE INT INTN SIGN SIGNN VCMI c=400f
.param w={sqrt(c/1.5e-3)}
xcp pr pl cap_cmim w={w} l={w}
xcn nr nl cap_cmim w={w} l={w}

* SAMPLING
* mid-rail levels: 12 kOhm at 0.54 V and 17 kOhm at worst (0.62 V) at ss_cold, 6.8 ns on 400 fF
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

* SIGN
* two NMOS in series make each AND, 2.3 kOhm a path at VCMI
xst1 pr INT st1 VSS sg13_lv_nmos w=2u l=0.13u
xst2 st1 SIGNN SN VSS sg13_lv_nmos w=2u l=0.13u
xst3 nr INT st3 VSS sg13_lv_nmos w=2u l=0.13u
xst4 st3 SIGNN SP VSS sg13_lv_nmos w=2u l=0.13u
xsc1 pr INT sc1 VSS sg13_lv_nmos w=2u l=0.13u
xsc2 sc1 SIGN SP VSS sg13_lv_nmos w=2u l=0.13u
xsc3 nr INT sc3 VSS sg13_lv_nmos w=2u l=0.13u
xsc4 sc3 SIGN SN VSS sg13_lv_nmos w=2u l=0.13u

* BOTTOM PLATES
* cap_cmim carries no plate parasitic; about 5% of each capacitor is put on its driven plate
cpl pl VSS {0.05*c}
cnl nl VSS {0.05*c}
.ends sc_input_signed
