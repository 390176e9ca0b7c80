* Capacitive readout core: charge amplifiers, integrators, comparator, drivers and clocks
.subckt readout_core VDD VSS CLK RST_N VREF1 VREF2 STP STN MASS BS FRAME
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 ROUND CAL FBEN INTRST CMPCLR

* LOGIC INPUTS
* cal_ctrl reaches the analog blocks through the kit's buffers. SPICE names are
* case-insensitive, so every buffered net carries the suffix _b.
xbt4 trim4_b TRIM4 VDD VSS sg13g2_buf_1
xbt3 trim3_b TRIM3 VDD VSS sg13g2_buf_1
xbt2 trim2_b TRIM2 VDD VSS sg13g2_buf_1
xbt1 trim1_b TRIM1 VDD VSS sg13g2_buf_1
xbt0 trim0_b TRIM0 VDD VSS sg13g2_buf_1
xbrd round_b ROUND VDD VSS sg13g2_buf_1
xbcl cal_b CAL VDD VSS sg13g2_buf_1
xbcb calb_b cal_b VDD VSS sg13g2_inv_1
xbfb fben_b FBEN VDD VSS sg13g2_buf_1
xbir intrst_b INTRST VDD VSS sg13g2_buf_1
xbin intrstn_b intrst_b VDD VSS sg13g2_inv_1
xbcc cmpclr_b CMPCLR VDD VSS sg13g2_buf_1

* CLOCKS
xclk VDD VSS CLK RST_N pa pan pae pb pbn pc pcn pce pd pdn ph1 ph1n ph2 ph2n ph2e chop chopn frame_i clkgen
xbfr FRAME frame_i VDD VSS sg13g2_buf_1

* BIAS
xbias VDD VSS ib1 ib2 ib3 ib4 vcmi vcmo bias_gen

* EXCITATION
xdrv VDD VSS VREF1 VREF2 STP STN calp caln ph1 ph2 pb pbn pc chop chopn cal_b fben_b sense_drive
xpair VSS MASS calp caln cal_b calb_b vcmi cal_pair
xtrim VDD VSS VREF1 MASS trim4_b trim3_b trim2_b trim1_b trim0_b round_b pb pbn chop chopn trim_dac

* CONVERTER AND DAC STAGES
* converter joined in A and B and reset in A, DAC stage joined in C and D and reset in C
xconv VDD VSS MASS convp convn ib1 vcmi vcmo ph1 pa pan pae ph1 ph2 charge_amp
xdac VDD VSS MASS dacp dacn ib2 vcmi vcmo ph2 pc pcn pce ph2 ph1 charge_amp

* FIRST INTEGRATOR
* C1 samples the converter in C and D and is demodulated with that frame's chop state, which is CHOPN by slot B
* C2 samples the DAC stage in A; its sign is the bit, or the chop state while the feedback is parked
xsgn fbsign chop bit fben_b VDD VSS sg13g2_mux2_1
xsgnn fbsignn fbsign VDD VSS sg13g2_inv_1
xint1 VDD VSS sum1p sum1n int1p int1n intrst_b intrstn_b ib3 vcmi vcmo ph1 ph2 sc_int cfb=800f
xint1a VDD VSS convp convn sum1p sum1n ph2 ph2n ph2e pb pbn chopn chop vcmi sc_input_signed c=400f
xint1b VDD VSS dacp dacn sum1p sum1n pa pan pae pb pbn fbsign fbsignn vcmi sc_input_signed c=400f

* SECOND INTEGRATOR
* C3 samples int1 in C, after its B update; C4 takes VREF2 against VSS as int2's own DAC
xint2 VDD VSS sum2p sum2n int2p int2n intrst_b intrstn_b ib4 vcmi vcmo ph1 ph2 sc_int cfb=400f
xint2a VDD VSS int1p int1n sum2p sum2n pc pcn pce pd pdn vcmi sc_input c=200f
xint2b VSS VREF2 VSS sum2p sum2n pc pce pd bit bitn fben_b vcmi sc_input_dac c=100f

* COMPARATOR
* evaluates in slot A, on int2 as left by slot D
xcmp VDD VSS int2p int2n pa pan cmpclr_b bit bitn strongarm
xbbs BS bit VDD VSS sg13g2_buf_1

* WIRING ESTIMATE
cw_mass MASS VSS 100f
cw_convp convp VSS 30f
cw_convn convn VSS 30f
cw_dacp dacp VSS 30f
cw_dacn dacn VSS 30f
cw_int1p int1p VSS 20f
cw_int1n int1n VSS 20f
cw_int2p int2p VSS 20f
cw_int2n int2n VSS 20f
cw_pa pa VSS 30f
cw_pb pb VSS 40f
cw_pc pc VSS 30f
cw_pd pd VSS 20f
cw_ph1 ph1 VSS 40f
cw_ph2 ph2 VSS 40f
cw_vcmi vcmi VSS 50f
cw_vcmo vcmo VSS 50f
.ends readout_core
