* Offset trim: binary cap_cmim units on the proof mass, driven like the stators from VREF1
.subckt trim_dac VDD VSS VREF1 MASS TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND PB PBN CHOP CHOPN

* STATOR-LIKE LEVEL
* px follows STP through slots A and B and stays put through D
xmx1 CHOP PB px VSS sg13_lv_nmos w=0.3u l=0.13u
xmx2 CHOP PBN px VDD sg13_lv_pmos w=0.3u l=0.13u
xmx3 CHOPN PBN px VSS sg13_lv_nmos w=0.3u l=0.13u
xmx4 CHOPN PB px VDD sg13_lv_pmos w=0.3u l=0.13u
xmx5 pxn px VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmx6 pxn px VDD VDD sg13_lv_pmos w=0.6u l=0.13u

* UNITS: a set bit drives its units like STP, a clear bit like STN
xb0 VDD VSS VREF1 TRIM0 px pxn p0 trim_dac_bit
xb1 VDD VSS VREF1 TRIM1 px pxn p1 trim_dac_bit
xb2 VDD VSS VREF1 TRIM2 px pxn p2 trim_dac_bit
xb3 VDD VSS VREF1 TRIM3 px pxn p3 trim_dac_bit
xb4 VDD VSS VREF1 TRIM4 px pxn p4 trim_dac_bit
xu0 MASS p0 cap_cmim w=1.3u l=1.3u m=1  $ 2.74 fF unit: 0.37 g a step of two units
xu1 MASS p1 cap_cmim w=1.3u l=1.3u m=2
xu2 MASS p2 cap_cmim w=1.3u l=1.3u m=4
xu3 MASS p3 cap_cmim w=1.3u l=1.3u m=8
xu4 MASS p4 cap_cmim w=1.3u l=1.3u m=16

* ROUNDING UNIT: like STN while ROUND is high, parked at VSS otherwise
xr1 rin ROUND r1 VSS sg13_lv_nmos w=0.3u l=0.13u
xr2 r1 pxn VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xr3 rin ROUND VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xr4 rin pxn VDD VDD sg13_lv_pmos w=0.3u l=0.13u
xr5 pr rin VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xr6 pr rin VREF1 VREF1 sg13_lv_pmos w=2u l=0.13u
xur MASS pr cap_cmim w=1.3u l=1.3u m=1

* PLATE WIRING
cw0 p0 VSS 2f
cw1 p1 VSS 3f
cw2 p2 VSS 4f
cw3 p3 VSS 6f
cw4 p4 VSS 10f
cwr pr VSS 2f
.ends trim_dac

* One bit: the plate driver runs from VREF1, with its well on VREF1 so the PMOS turns on with 0.6 V
.subckt trim_dac_bit VDD VSS VREF1 BIT PX PXN PLATE
xi1 bitn BIT VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xi2 bitn BIT VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* plate high for BIT and PX, or for no BIT and PXN
xm1 PXN BIT in VSS sg13_lv_nmos w=0.3u l=0.13u
xm2 PXN bitn in VDD sg13_lv_pmos w=0.3u l=0.13u
xm3 PX bitn in VSS sg13_lv_nmos w=0.3u l=0.13u
xm4 PX BIT in VDD sg13_lv_pmos w=0.3u l=0.13u
xd1 PLATE in VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xd2 PLATE in VREF1 VREF1 sg13_lv_pmos w=2u l=0.13u
.ends trim_dac_bit
