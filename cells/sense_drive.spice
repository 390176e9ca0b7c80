* Stator and calibration-pair drivers: sense step from VREF1, feedback step from VREF2
.subckt sense_drive VDD VSS VREF1 VREF2 STP STN CALP CALN PH1 PH2 PB PBN PC CHOP CHOPN CAL FBEN

* SENSE LEVEL
* px is high where STP sits at VREF1: slot A with CHOP low, slot B with CHOP high
xmx1 CHOP PB px VSS sg13_lv_nmos w=0.3u l=0.13u
xmx2 CHOP PBN px VDD sg13_lv_pmos w=0.3u l=0.13u
xmx3 CHOPN PBN px VSS sg13_lv_nmos w=0.3u l=0.13u
xmx4 CHOPN PB px VDD sg13_lv_pmos w=0.3u l=0.13u
xmx5 pxn px VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmx6 pxn px VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xcb1 caln_i CAL VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xcb2 caln_i CAL VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* FEEDBACK LEVEL, SHARED BY BOTH STATORS
xf1 g2b PC f1 VSS sg13_lv_nmos w=0.5u l=0.13u
xf2 f1 FBEN f2 VSS sg13_lv_nmos w=0.5u l=0.13u
xf3 f2 caln_i VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xf4 g2b PC VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xf5 g2b FBEN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xf6 g2b caln_i VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xf7 g2 g2b VSS VSS sg13_lv_nmos w=1u l=0.13u
xf8 g2 g2b VDD VDD sg13_lv_pmos w=2u l=0.13u

* GAP
* between slots no stator switch is on, so a stator keeps its level on its pad instead of dipping to VSS
xgp1 gap PH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgp2 gap PH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xgp3 gap PH1 gp3 VDD sg13_lv_pmos w=0.6u l=0.13u
xgp4 gp3 PH2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u

xdp VDD VSS VREF1 VREF2 STP PH1 px caln_i g2 gap sense_drive_leg
xdn VDD VSS VREF1 VREF2 STN PH1 pxn caln_i g2 gap sense_drive_leg

* CALIBRATION PAIR, DRIVEN ONLY IN CALIBRATION
xcp VDD VSS VREF1 CALP PH1 px CAL sense_drive_cal
xcn VDD VSS VREF1 CALN PH1 pxn CAL sense_drive_cal
.ends sense_drive

* One stator: VREF1 in the sense slots when LEVEL is high, VREF2 in slot C, VSS otherwise, nothing in the gaps
.subckt sense_drive_leg VDD VSS VREF1 VREF2 OUT PH1 LEVEL CALN G2 GAP
xn1 g1b PH1 n1 VSS sg13_lv_nmos w=0.5u l=0.13u
xn2 n1 LEVEL n2 VSS sg13_lv_nmos w=0.5u l=0.13u
xn3 n2 CALN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp1 g1b PH1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp2 g1b LEVEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp3 g1b CALN VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xi1 g1 g1b VSS VSS sg13_lv_nmos w=1u l=0.13u
xi2 g1 g1b VDD VDD sg13_lv_pmos w=2u l=0.13u
* VSS only while neither reference is on and a slot is running
xr1 g0 g1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr2 g0 G2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr5 g0 GAP VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr3 g0 g1 r3 VDD sg13_lv_pmos w=1.5u l=0.13u
xr4 r3 G2 r4 VDD sg13_lv_pmos w=1.5u l=0.13u
xr6 r4 GAP VDD VDD sg13_lv_pmos w=1.5u l=0.13u
* stator and pad: about 2.1 pF. An NMOS beside the PMOS would carry nothing at ss_cold
* (0.48 V of gate drive at VREF1), so the PMOS alone passes VREF1. Its well is on VREF1, its own
* source: on VDD the well raised its threshold with the supply (weak inversion at ss, 1.32 V, -40 C).
* On VREF1 it is 7.5 to 1.2 kOhm over the stator's rise at ss_cold; the stator never rises far
* enough above VREF1 to open its drain junction to the well.
xs1p OUT g1b VREF1 VREF1 sg13_lv_pmos w=20u l=0.13u ng=4
xs2 OUT G2 VREF2 VSS sg13_lv_nmos w=10u l=0.13u ng=2
xs0 OUT g0 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends sense_drive_leg

* One plate of the calibration pair: VREF1 in the sense slots when LEVEL is high and CAL is set, VSS otherwise
.subckt sense_drive_cal VDD VSS VREF1 OUT PH1 LEVEL CAL
xn1 gb PH1 n1 VSS sg13_lv_nmos w=0.5u l=0.13u
xn2 n1 LEVEL n2 VSS sg13_lv_nmos w=0.5u l=0.13u
xn3 n2 CAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xp1 gb PH1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp2 gb LEVEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xp3 gb CAL VDD VDD sg13_lv_pmos w=0.5u l=0.13u
* 500 fF plate: a PMOS alone, well on its source VREF1 for the same reason as the stator switch
* (on VDD it was 131 to 20 kOhm over the plate's rise at ss, 1.08 V, -40 C, and 283 to 43 kOhm at 1.32 V)
xs1p OUT gb VREF1 VREF1 sg13_lv_pmos w=4u l=0.13u
xs0 OUT gb VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends sense_drive_cal
