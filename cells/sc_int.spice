* Two-input switched-capacitor integrator, signs set on the summing-node side
.subckt sc_int VDD VSS INAP INAN INBP INBN OUTP OUTN SIGNA SIGNB ENB RESET RESETN IB VCMI VCMO
+ SMPA SMPAN SMPAE INTA INTAN SMPB SMPBN SMPBE INTB INTBN PH1 PH2 ca=400f cb=400f cfb=800f
* square cap_cmim of 1.5 fF/um2; the edge term is under 1% at these sizes
.param wa={sqrt(ca/1.5e-3)} wb={sqrt(cb/1.5e-3)} wf={sqrt(cfb/1.5e-3)}
xota VDD VSS sp sn OUTP OUTN IB VCMO PH1 PH2 ota_fc

* FEEDBACK
xcfp sn OUTP cap_cmim w={wf} l={wf}
xcfn sp OUTN cap_cmim w={wf} l={wf}

* INPUT A
xcap ar al cap_cmim w={wa} l={wa}
xcan br bl cap_cmim w={wa} l={wa}
xsa1n INAP SMPA al VSS sg13_lv_nmos w=1u l=0.13u
xsa1p INAP SMPAN al VDD sg13_lv_pmos w=2u l=0.13u
xsa2n INAN SMPA bl VSS sg13_lv_nmos w=1u l=0.13u
xsa2p INAN SMPAN bl VDD sg13_lv_pmos w=2u l=0.13u
xsa3 ar SMPAE VCMI VSS sg13_lv_nmos w=1u l=0.13u
xsa4 br SMPAE VCMI VSS sg13_lv_nmos w=1u l=0.13u
xta1n al INTA bl VSS sg13_lv_nmos w=1u l=0.13u  $ top plates shorted: each side gives half the sample
xta1p al INTAN bl VDD sg13_lv_pmos w=2u l=0.13u
xsignan signan SIGNA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsignap signan SIGNA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* straight when SIGNA is low, crossed when high; two NMOS in series make the AND
xta2 ar INTA ta2 VSS sg13_lv_nmos w=2u l=0.13u
xta3 ta2 signan sn VSS sg13_lv_nmos w=2u l=0.13u
xta4 br INTA ta4 VSS sg13_lv_nmos w=2u l=0.13u
xta5 ta4 signan sp VSS sg13_lv_nmos w=2u l=0.13u
xta6 ar INTA ta6 VSS sg13_lv_nmos w=2u l=0.13u
xta7 ta6 SIGNA sp VSS sg13_lv_nmos w=2u l=0.13u
xta8 br INTA ta8 VSS sg13_lv_nmos w=2u l=0.13u
xta9 ta8 SIGNA sn VSS sg13_lv_nmos w=2u l=0.13u

* INPUT B
xcbp bpr bpl cap_cmim w={wb} l={wb}
xcbn bnr bnl cap_cmim w={wb} l={wb}
xsb1n INBP SMPB bpl VSS sg13_lv_nmos w=1u l=0.13u
xsb1p INBP SMPBN bpl VDD sg13_lv_pmos w=2u l=0.13u
xsb2n INBN SMPB bnl VSS sg13_lv_nmos w=1u l=0.13u
xsb2p INBN SMPBN bnl VDD sg13_lv_pmos w=2u l=0.13u
xsb3 bpr SMPBE VCMI VSS sg13_lv_nmos w=1u l=0.13u
xsb4 bnr SMPBE VCMI VSS sg13_lv_nmos w=1u l=0.13u
xtb1n bpl INTB bnl VSS sg13_lv_nmos w=1u l=0.13u
xtb1p bpl INTBN bnl VDD sg13_lv_pmos w=2u l=0.13u
xsignbn signbn SIGNB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xsignbp signbn SIGNB VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* a third series NMOS takes ENB, which parks this input without a gate
xtb2 bpr INTB tb2 VSS sg13_lv_nmos w=2u l=0.13u
xtb3 tb2 signbn tb3 VSS sg13_lv_nmos w=2u l=0.13u
xtb4 tb3 ENB sn VSS sg13_lv_nmos w=2u l=0.13u
xtb5 bnr INTB tb5 VSS sg13_lv_nmos w=2u l=0.13u
xtb6 tb5 signbn tb6 VSS sg13_lv_nmos w=2u l=0.13u
xtb7 tb6 ENB sp VSS sg13_lv_nmos w=2u l=0.13u
xtb8 bpr INTB tb8 VSS sg13_lv_nmos w=2u l=0.13u
xtb9 tb8 SIGNB tb9 VSS sg13_lv_nmos w=2u l=0.13u
xtb10 tb9 ENB sp VSS sg13_lv_nmos w=2u l=0.13u
xtb11 bnr INTB tb11 VSS sg13_lv_nmos w=2u l=0.13u
xtb12 tb11 SIGNB tb12 VSS sg13_lv_nmos w=2u l=0.13u
xtb13 tb12 ENB sn VSS sg13_lv_nmos w=2u l=0.13u

* RESET
xrs1 sp RESET VCMI VSS sg13_lv_nmos w=1u l=0.13u
xrs2 sn RESET VCMI VSS sg13_lv_nmos w=1u l=0.13u
* outputs shorted together, so the CMFB keeps their level
xro1n OUTP RESET OUTN VSS sg13_lv_nmos w=1u l=0.13u
xro1p OUTP RESETN OUTN VDD sg13_lv_pmos w=2u l=0.13u

* BOTTOM PLATES AND WIRING
* cap_cmim carries no plate parasitic; about 5% of each capacitor is put on its lower plate, on the driven side
cpa al VSS {0.05*ca}
cna bl VSS {0.05*ca}
cpb bpl VSS {0.05*cb}
cnb bnl VSS {0.05*cb}
cw1 sp VSS 15f
cw2 sn VSS 15f
.ends sc_int
