* One-bit DAC branch of an integrator: samples INP against INN, both near VSS, and adds it with the sign of SIGN while EN is high
.subckt sc_input_dac VSS INP INN SP SN SMP SMPE INT SIGN SIGNN EN VCMI c=100f
.param w={sqrt(c/1.5e-3)}
xcp pr pl cap_cmim w={w} l={w}
xcn nr nl cap_cmim w={w} l={w}

* SAMPLING
* The levels are a reference of 0.3 V and VSS, where an NMOS alone conducts: 3.2 kOhm at 0.3 V at ss_cold.
xsp INP SMP pl VSS sg13_lv_nmos w=1u l=0.13u
xsn INN SMP nl VSS sg13_lv_nmos w=1u l=0.13u
* the right plates let go first, on the early edge
xvp pr SMPE VCMI VSS sg13_lv_nmos w=1u l=0.13u  $ 2.3 kOhm at VCMI, ss_cold
xvn nr SMPE VCMI VSS sg13_lv_nmos w=1u l=0.13u

* TRANSFER
* EN gates only the short of the left plates. With them apart no charge leaves either capacitor,
* so the right plates may still join the summing nodes.
xsh1 pl INT sh VSS sg13_lv_nmos w=1u l=0.13u
xsh2 sh EN nl VSS sg13_lv_nmos w=1u l=0.13u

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
cpl pl VSS {0.05*c}
cnl nl VSS {0.05*c}
.ends sc_input_dac
