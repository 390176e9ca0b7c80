* Charge amplifier on the proof mass, one OTA with a replica input
.subckt charge_amp VDD VSS MASS OUTP OUTN IB VCMI VCMO CONNECT RESET RESETN RESETE PH1 PH2
xota VDD VSS inp inn OUTP OUTN IB VCMO PH1 PH2 ota_fc

* MASS SWITCH AND ITS DUMMY
* Ron about 280 Ohm at ss_cold, 1.08 V, with MASS at 0.25 V
xsw_mass MASS CONNECT inn VSS sg13_lv_nmos w=8u l=0.13u ng=2
* Same switch on the replica side, so its channel charge lands on both inputs alike
xsw_dummy rpl CONNECT inp VSS sg13_lv_nmos w=8u l=0.13u ng=2
xcrep rpl VSS cap_cmim w=12.24u l=12.24u m=12  $ 2.7 pF, the summing node's own capacitance

* FEEDBACK CAPACITORS
* Drawn as units interleaved with the replica's, so the three share one centroid
xcfp inn OUTP cap_cmim w=12.85u l=12.85u m=4  $ 1 pF
xcfn inp OUTN cap_cmim w=12.85u l=12.85u m=4

* RESET
* The outputs are shorted to each other, not tied to VCMO, so the CMFB sets their level and nothing fights it.
* The input switches open on the early edge, so the output switch injects nothing that stays.
xrs_inn inn RESETE VCMI VSS sg13_lv_nmos w=2u l=0.13u  $ 1.2 kOhm at VCMI, ss_cold, 5 ns with MASS joined
xrs_inp inp RESETE VCMI VSS sg13_lv_nmos w=2u l=0.13u
* Both outputs sit at VCMO, mid-rail, where a minimum-length gate does not conduct at ss_cold.
* The gate pair below is 2.4 kOhm there (3.7 kOhm at worst, 0.64 V), 1.5 ns on the outputs.
xro_n OUTP RESET OUTN VSS sg13_lv_nmos w=4u l=0.5u
xro_p OUTP RESETN OUTN VDD sg13_lv_pmos w=8u l=0.5u ng=2
.ends charge_amp
