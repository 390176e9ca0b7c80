* Folded-cascode OTA, PMOS input, switched-capacitor common-mode feedback
.subckt ota_fc VDD VSS INP INN OUTP OUTN IB VCMO PH1 PH2

* PMOS MIRROR
* IB sinks the unit current from bias_gen (13 uA at tt). Every PMOS source has L = 2 um, so the ratios hold.
xmib IB IB VDD VDD sg13_lv_pmos w=30u l=2u ng=6  $ unit
xmpn vbn IB VDD VDD sg13_lv_pmos w=15u l=2u ng=3  $ half unit

* NMOS REFERENCE
* vbn is the sink level that the CMFB sampling capacitors are charged against
xmnb vbn vbn VSS VSS sg13_lv_nmos w=10u l=2u ng=2  $ current density of xm3

* PMOS CASCODE BIAS
* A diode of the cascode's own length and current density stands on a resistor, so the load drains sit
* at I x R below VDD. Part of each I x R resistor here is rhigh. Its negative temperature coefficient,
* and its corner moving with the bias resistor, keep I x R close to the saturation voltages it must
* clear, which rise less from ss_cold to ff_hot than the bias current does.
xmns vbpc vbn VSS VSS sg13_lv_nmos w=10u l=2u ng=2  $ half unit
xmpd vbpc vbpc pfold_ref VDD sg13_lv_pmos w=15u l=1u ng=3  $ xm7's density
xrph VDD pfold_mid VSS rhigh w=1u l=7.3u b=1  $ 22.7 kOhm
xrp pfold_mid pfold_ref VSS rppd w=1u l=18.0u b=1  $ 9.7 kOhm, 0.25 V at tt in all

* NMOS CASCODE GAIN BOOST
* The NMOS Early voltage, about 2 V even at L = 2 um, caps a plain folded cascode near 55 dB. Each NMOS
* cascode gate is therefore driven by a PMOS common-source amplifier (gain 24) that holds its sensing
* node at Ib x Rb. The pair current through xrsn lifts that node 0.14 V above the folding
* node, without which the boost PMOS would have no drain-source room above the cascode gate at
* ff_hot. xmbr is a replica of xmbn at twice its current, and every boost PMOS sits in its own well
* so that no body effect offsets it.
xmbt boost_src IB VDD VDD sg13_lv_pmos w=30u l=2u ng=6  $ one unit
xrbh boost_src boost_mid VSS rhigh w=1u l=8.1u b=1  $ 24.8 kOhm
xrb boost_mid boost_ref VSS rppd w=1u l=28.2u b=3  $ 30.3 kOhm
xmbr VSS VSS boost_ref boost_ref sg13_lv_pmos w=16u l=1u ng=4  $ half unit
xmbn gate_fn sense_n boost_src boost_src sg13_lv_pmos w=8u l=1u ng=2  $ quarter unit
xmbp gate_fp sense_p boost_src boost_src sg13_lv_pmos w=8u l=1u ng=2
xmln gate_fn vbn VSS VSS sg13_lv_nmos w=4.5u l=2u  $ quarter unit at its higher drain voltage
xmlp gate_fp vbn VSS VSS sg13_lv_nmos w=4.5u l=2u
* The gate capacitors set the boost loops' unity gain at 12 to 17 MHz and hold the cascode gates still
* above it. Without them the boost loop peaks near 200 MHz, where the converter stage's hold loop
* crosses. The bypass capacitors carry the pair current past xrsn, so the sensing node adds no pole.
xcgn gate_fn VSS cap_cmim w=18.3u l=18.3u  $ 0.5 pF
xcgp gate_fp VSS cap_cmim w=18.3u l=18.3u
xcbn sense_n fn cap_cmim w=18.3u l=18.3u  $ 0.5 pF
xcbp sense_p fp cap_cmim w=18.3u l=18.3u

* INPUT PAIR
* The pair's well is tied to the tail. With the well on VDD, body effect lifted the tail by a fifth
* of a supply step, and the pair's gate capacitance carried that onto both summing nodes.
xmt tail IB VDD VDD sg13_lv_pmos w=120u l=2u ng=24  $ four units
xm1 sense_n INP tail tail sg13_lv_pmos w=80u l=0.5u ng=16  $ near weak inversion, gm 0.45 mS at ss_cold
xm2 sense_p INN tail tail sg13_lv_pmos w=80u l=0.5u ng=16
xrsn sense_n fn VSS rppd w=1u l=20.2u  $ 5.3 kOhm, 0.14 V at tt
xrsp sense_p fp VSS rppd w=1u l=20.2u

* FOLDING SINKS
* Each sink carries four units, two from the pair and two for the output branch. Three are mirrored
* from vbn, so they follow the bias current as the PMOS sources do, and the CMFB sets the fourth.
* When the whole sink hung on cmc, a 0.3% bias current change after a supply step moved the output
* common mode by 3 mV, because Cc reaches only a tenth of cmc's gate capacitance.
xm3 fn vbn VSS VSS sg13_lv_nmos w=60u l=2u ng=12  $ Vdsat 0.10 to 0.17 V, 70 to 80 mV under the folding node
xm4 fp vbn VSS VSS sg13_lv_nmos w=60u l=2u ng=12
xm3c fn cmc VSS VSS sg13_lv_nmos w=20u l=2u ng=4  $ xm3's density, so cmc sits at vbn
xm4c fp cmc VSS VSS sg13_lv_nmos w=20u l=2u ng=4

* CASCODES AND LOADS
xm5 OUTN gate_fn fn VSS sg13_lv_nmos w=16u l=0.5u ng=4  $ short, so its Cgs loads the gate little
xm6 OUTP gate_fp fp VSS sg13_lv_nmos w=16u l=0.5u ng=4
xm7 OUTN vbpc sp VDD sg13_lv_pmos w=60u l=1u ng=12  $ wide, Vdsat 0.10 V at ss_cold for the 0.78 V output
xm8 OUTP vbpc sq VDD sg13_lv_pmos w=60u l=1u ng=12
xm9 sp IB VDD VDD sg13_lv_pmos w=60u l=2u ng=12  $ two units per output branch
xm10 sq IB VDD VDD sg13_lv_pmos w=60u l=2u ng=12

* SWITCHED-CAPACITOR CMFB
* Cc senses the output common mode on cmc. Cs, recharged to VCMO - vbn on PH1, sets its mean on PH2.
* Cs equal to Cc removes about 60% of a common-mode error each frame. Both Cs share their right plate,
* because it sees vbn and cmc on both sides alike.
xccp cmc OUTP cap_cmim w=8.2u l=8.2u  $ 100 fF
xccn cmc OUTN cap_cmim w=8.2u l=8.2u
xcsp csp_l cs_r cap_cmim w=8.2u l=8.2u  $ 100 fF
xcsn csn_l cs_r cap_cmim w=8.2u l=8.2u
* On-resistance at ss_cold (1.08 V, -40 C, body at VSS or VDD) and time constant with Cs:
*   VCMO side, NMOS at 0.54 V: 33 kOhm, 3.3 ns
*   output side, 0.30 to 0.78 V: NMOS half below 0.6 V, PMOS half above, at most 19 kOhm (0.6 V), 1.9 ns
*   vbn and cmc side, NMOS at 0.34 V: 6.5 kOhm, 1.3 ns with both Cs
* The VCMO and cmc sides are kept small because their channel charge shifts the output common mode
* (5 mV at tt, 11 mV at ff_hot).
* The PMOS half of each output switch is driven by PH1, so it also conducts in the non-overlap gaps.
* That is harmless because the VCMO and cmc sides are open then, and it breaks before xs1 makes.
xs1 csp_l PH1 VCMO VSS sg13_lv_nmos w=0.5u l=0.5u
xs3 csp_l PH2 OUTP VSS sg13_lv_nmos w=1u l=0.5u
xs3p csp_l PH1 OUTP VDD sg13_lv_pmos w=2u l=0.13u
xs5 csn_l PH1 VCMO VSS sg13_lv_nmos w=0.5u l=0.5u
xs7 csn_l PH2 OUTN VSS sg13_lv_nmos w=1u l=0.5u
xs7p csn_l PH1 OUTN VDD sg13_lv_pmos w=2u l=0.13u
xs2 cs_r PH1 vbn VSS sg13_lv_nmos w=0.5u l=0.3u
xs4 cs_r PH2 cmc VSS sg13_lv_nmos w=0.5u l=0.3u

* OPERATING POINT GUESSES
* Levels at tt. From zero volts the high-gain boost and CMFB loops defeat gmin and source stepping,
* and ngspice then falls back to a transient operating point, which is wrong for benches that hold
* nodes through large inductors.
.nodeset v(fn)=0.21 v(fp)=0.21 v(sense_n)=0.34 v(sense_p)=0.34 v(gate_fn)=0.55 v(gate_fp)=0.55
.nodeset v(boost_src)=0.77 v(cmc)=0.29 v(vbn)=0.29
.ends ota_fc
