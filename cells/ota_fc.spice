* Folded-cascode OTA, PMOS input, switched-capacitor common-mode feedback
.subckt ota_fc VDD VSS INP INN OUTP OUTN IB VCMO PH1 PH2

* BIAS
* IB sinks 10 uA from bias_gen; every branch below mirrors it
xmib IB IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2  $ 10 uA at 0.18 V overdrive, mirror unit
xmpn vbn IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2  $ 10 uA into the NMOS reference
xmnb vbn vbn VSS VSS sg13_lv_nmos w=3.5u l=1u  $ 0.15 V overdrive, reference for the CMFB sinks
xmpc vbnc IB VDD VDD sg13_lv_pmos w=10u l=1u ng=2
xmnc vbnc vbnc VSS VSS sg13_lv_nmos w=0.9u l=1u  $ quarter width: cascode gate one overdrive above the sinks
xmns vbpc vbn VSS VSS sg13_lv_nmos w=3.5u l=1u
xmpd vbpc vbpc VDD VDD sg13_lv_pmos w=2.5u l=1u  $ quarter width: PMOS cascode gate

* INPUT PAIR
xmt tail IB VDD VDD sg13_lv_pmos w=40u l=1u ng=8  $ 40 uA tail, 0.2 V left for it at ss_cold
xm1 fn INP tail VDD sg13_lv_pmos w=20u l=0.35u ng=4  $ weak inversion, gm about 0.45 mS at 20 uA
xm2 fp INN tail VDD sg13_lv_pmos w=20u l=0.35u ng=4

* FOLDING SINKS
* 40 uA each: 20 uA from the pair, 20 uA for the output branch. Three quarters are fixed; the CMFB trims
* the last quarter, so cmc carries little gate capacitance and the loop settles in a few frames.
xm3 fn vbn VSS VSS sg13_lv_nmos w=10.5u l=1u ng=3
xm4 fp vbn VSS VSS sg13_lv_nmos w=10.5u l=1u ng=3
xm3c fn cmc VSS VSS sg13_lv_nmos w=3.5u l=1u
xm4c fp cmc VSS VSS sg13_lv_nmos w=3.5u l=1u

* CASCODES AND LOADS
xm5 OUTN vbnc fn VSS sg13_lv_nmos w=4u l=0.5u
xm6 OUTP vbnc fp VSS sg13_lv_nmos w=4u l=0.5u
xm7 OUTN vbpc sp VDD sg13_lv_pmos w=10u l=0.5u ng=2
xm8 OUTP vbpc sq VDD sg13_lv_pmos w=10u l=0.5u ng=2
xm9 sp IB VDD VDD sg13_lv_pmos w=20u l=1u ng=4  $ 20 uA per output branch
xm10 sq IB VDD VDD sg13_lv_pmos w=20u l=1u ng=4

* SWITCHED-CAPACITOR CMFB
* Cc senses the output common mode on cmc; Cs, recharged to VCMO - vbn on PH1, sets its mean on PH2.
* Cs equal to Cc removes about 40% of a common-mode error each frame.
xccp cmc OUTP cap_cmim w=8.2u l=8.2u  $ 100 fF
xccn cmc OUTN cap_cmim w=8.2u l=8.2u
xcsp csp_l csp_r cap_cmim w=8.2u l=8.2u  $ 100 fF
xcsn csn_l csn_r cap_cmim w=8.2u l=8.2u
xs1 csp_l PH1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u
xs2 csp_r PH1 vbn VSS sg13_lv_nmos w=0.5u l=0.13u
xs3 csp_l PH2 OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
xs4 csp_r PH2 cmc VSS sg13_lv_nmos w=0.5u l=0.13u
xs5 csn_l PH1 VCMO VSS sg13_lv_nmos w=0.5u l=0.13u
xs6 csn_r PH1 vbn VSS sg13_lv_nmos w=0.5u l=0.13u
xs7 csn_l PH2 OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
xs8 csn_r PH2 cmc VSS sg13_lv_nmos w=0.5u l=0.13u

* WIRING ESTIMATE
cw1 fn VSS 10f
cw2 fp VSS 10f
cw3 OUTP VSS 15f
cw4 OUTN VSS 15f
cw5 cmc VSS 5f
.ends ota_fc
