* On-chip reference pair, joined to the proof mass only in calibration
.subckt cal_pair VSS MASS CALP CALN CAL CALB VCMI
xcp mid CALP cap_cmim w=18.2u l=18.2u  $ 500 fF, the sensor at rest
xcn mid CALN cap_cmim w=18.2u l=18.2u

* SWITCHES
* The common plate parks at VCMI in conversion, so the open switch has MASS on one side, VCMI on
* the other and its gate 0.25 V below both. Parked at VSS it leaked 3.8 nA from MASS at ff_hot.
xsw MASS CAL mid VSS sg13_lv_nmos w=4u l=0.3u  $ 500 Ohm at ss_cold, 0.5 ns on the pair
xpk mid CALB VCMI VSS sg13_lv_nmos w=0.5u l=0.3u
cw mid VSS 10f
.ends cal_pair
