* Switched-capacitor integrator core: OTA, feedback capacitors and reset; the inputs are separate branches
.subckt sc_int VDD VSS SP SN OUTP OUTN RESET RESETN IB VCMI VCMO PH1 PH2 cfb=800f
* square cap_cmim of 1.5 fF/um2; the edge term is under 1% at these sizes
.param wf={sqrt(cfb/1.5e-3)}
xota VDD VSS SP SN OUTP OUTN IB VCMO PH1 PH2 ota_fc

* FEEDBACK
xcfp SN OUTP cap_cmim w={wf} l={wf}
xcfn SP OUTN cap_cmim w={wf} l={wf}

* RESET
xrs1 SP RESET VCMI VSS sg13_lv_nmos w=1u l=0.13u  $ 1.2 kOhm at VCMI, ss_cold
xrs2 SN RESET VCMI VSS sg13_lv_nmos w=1u l=0.13u
* The outputs are shorted together, so the CMFB keeps their level. They sit at VCMO, mid-rail, where
* a minimum-length gate does not conduct at ss_cold: 2.4 kOhm at 0.54 V, 3.7 kOhm at worst (0.64 V).
xro1n OUTP RESET OUTN VSS sg13_lv_nmos w=4u l=0.5u
xro1p OUTP RESETN OUTN VDD sg13_lv_pmos w=8u l=0.5u ng=2

* WIRING ESTIMATE
cw1 SP VSS 15f
cw2 SN VSS 15f
* The OTA's own loads stand here, not in ota_fc, because the drawn charge_amp compares ota_fc with its
* layout, where ideal capacitors have no match. ngspice names a node of this cell xota.fn exactly as it
* names the OTA's inner node fn, so these reach inside it.
cw3 xota.fn VSS 35f  $ with the bottom plate of xcbn
cw4 xota.fp VSS 35f
cw5 OUTP VSS 15f
cw6 OUTN VSS 15f
cw7 xota.cmc VSS 5f
.ends sc_int
