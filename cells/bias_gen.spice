.subckt bias_gen VDD VSS IB1 IB2 IB3 IB4 VCMI VCMO
* Junction areas are left at 0 on purpose: the kit's subcircuits then compute as, ad, ps and pd from w and ng.

* CONSTANT-GM CORE
* Weak-inversion beta multiplier, K = 4, so I = n Ut ln(4) / R and the amplifiers' input gm holds over temperature.
XPref casn pgate VDD VDD sg13_lv_pmos w=8u l=4u ng=2  $ 2.5 uA at Vsg near 0.5 V, leaves the NMOS stack room at 1.08 V
XPdiode pgate pgate VDD VDD sg13_lv_pmos w=8u l=4u ng=2
XNcas1 casn casn ngate VSS sg13_lv_nmos w=16u l=2u ng=4  $ stacked diode, gate voltage for both cascodes
XNdiode ngate ngate VSS VSS sg13_lv_nmos w=8u l=4u ng=2  $ NMOS unit of every mirror, weak inversion at 2.5 uA
XNcas2 pgate casn mid VSS sg13_lv_nmos w=16u l=2u ng=4  $ holds the K side drain at Vgs, 1% current change for 10% supply
XNres mid ngate rnode VSS sg13_lv_nmos w=8u l=4u ng=2 m=4  $ K = 4
XRcore rnode VSS VSS rppd w=1u l=21.1u b=3  $ 23 kOhm, 10 uA outputs at tt

* START-UP
* start rises with VDD while the core is dead and pulls pgate low through XNkick.
* Once casn is up, XNsense holds start at VSS and the pull-up is nearly off (40 nA at tt).
XPpull start casn VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1  $ weak, so XNsense wins at every corner
XNsense start casn VSS VSS sg13_lv_nmos w=2u l=1u ng=1
XNkick pgate start ngate VSS sg13_lv_nmos w=1u l=1u ng=1

* OUTPUT CASCODE BIAS
* The output drains sit at I x Rcas, which is PTAT like the saturation voltage of the output devices.
* At ss_cold that is 0.25 V, 0.15 V above it. The amplifiers' IB pins sit at 0.57 V or more, so the
* cascodes keep 0.3 V.
XPcas vcas pgate VDD VDD sg13_lv_pmos w=4u l=4u ng=1  $ 1.25 uA
XNcas vcas vcas cassrc VSS sg13_lv_nmos w=2u l=1u ng=1  $ same current density as the output cascodes
XRcas cassrc VSS VSS rppd w=1u l=202u b=3  $ 210 kOhm, 0.32 V at tt

* BIAS OUTPUTS
* Each sinks 13 uA at tt (8 uA at ss_cold, 20 uA at ff_hot) from an amplifier's PMOS input diode.
XNout1 drain1 ngate VSS VSS sg13_lv_nmos w=8u l=4u ng=2 m=5  $ five units, so an amplifier's tail is 32 uA at ss_cold
XNcasout1 IB1 vcas drain1 VSS sg13_lv_nmos w=16u l=1u ng=2  $ output current within 1.3% over a 0.45 V pin swing
XNout2 drain2 ngate VSS VSS sg13_lv_nmos w=8u l=4u ng=2 m=5
XNcasout2 IB2 vcas drain2 VSS sg13_lv_nmos w=16u l=1u ng=2
XNout3 drain3 ngate VSS VSS sg13_lv_nmos w=8u l=4u ng=2 m=5
XNcasout3 IB3 vcas drain3 VSS sg13_lv_nmos w=16u l=1u ng=2
XNout4 drain4 ngate VSS VSS sg13_lv_nmos w=8u l=4u ng=2 m=5
XNcasout4 IB4 vcas drain4 VSS sg13_lv_nmos w=16u l=1u ng=2

* DIVIDER
* 24 equal 50 kOhm segments in three strings: tapmid = VDD/2 and taplow = VDD*5/24, 1 uA from VDD.
XRtop VDD tapmid VSS rppd w=0.5u l=96u b=11  $ 12 segments
XRmid tapmid taplow VSS rppd w=0.5u l=96u b=6  $ 7 segments
XRbot taplow VSS VSS rppd w=0.5u l=96u b=4  $ 5 segments
* The tap capacitors filter the divider and absorb kickback from the buffer inputs.
* Their bottom plates sit on VSS, so the plate parasitic is shorted.
XCtaplow taplow VSS cap_cmim w=30u l=30u  $ 1.35 pF, 0.3 to 0.4 us with the divider
XCtapmid tapmid VSS cap_cmim w=30u l=30u

* VCMI BUFFER
* Both references are unity-gain five-transistor buffers with no decoupling capacitor.
* A 0.25 pC reset kick on the 2 pF of amplifier inputs is slewed back by the 11 uA tail and is within 1 mV
* after 70 to 100 ns. A decoupling capacitor would only slow this single-stage loop, and a plain divider
* with on-chip decoupling would need a few hundred uA to recover as fast.
XPtaili tailin pgate VDD VDD sg13_lv_pmos w=9u l=4u ng=2 m=4  $ 11 uA
XPinpi mirin taplow tailin VDD sg13_lv_pmos w=16u l=0.5u ng=4  $ PMOS pair for a 0.25 V input, weak inversion for gm
XPfbi VCMI VCMI tailin VDD sg13_lv_pmos w=16u l=0.5u ng=4
XNmiri mirin mirin VSS VSS sg13_lv_nmos w=8u l=1u ng=2  $ Vgs near the 0.25 V output, so both pair drains sit at one level
XNouti VCMI mirin VSS VSS sg13_lv_nmos w=8u l=1u ng=2

* VCMO BUFFER
XNtailo tailout ngate VSS VSS sg13_lv_nmos w=9u l=4u ng=2 m=4  $ 11 uA, 0.19 V across it at ss_cold
XNinpo miro tapmid tailout VSS sg13_lv_nmos w=16u l=1u ng=4  $ NMOS pair, a PMOS pair has no room at 0.54 V
XNfbo VCMO VCMO tailout VSS sg13_lv_nmos w=16u l=1u ng=4
XPmiro miro miro VDD VDD sg13_lv_pmos w=4u l=2u ng=1  $ Vsg near VDD/2, so both pair drains sit at one level
XPouto VCMO miro VDD VDD sg13_lv_pmos w=4u l=2u ng=1

* WIRING ESTIMATE
cw_ngate ngate VSS 40f  $ runs along the six mirror arrays
cw_pgate pgate VSS 15f
cw_casn casn VSS 10f
cw_vcas vcas VSS 20f
cw_tailin tailin VSS 5f
cw_tailout tailout VSS 5f
.ends bias_gen
