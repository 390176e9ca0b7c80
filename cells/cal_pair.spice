* On-chip reference pair, joined to the proof mass only in calibration
.subckt cal_pair VSS MASS CALP CALN CAL CALB
xcp mid CALP cap_cmim w=18.2u l=18.2u  $ 500 fF, the sensor at rest
xcn mid CALN cap_cmim w=18.2u l=18.2u
xsw MASS CAL mid VSS sg13_lv_nmos w=4u l=0.13u
* parked at VSS in conversion, so the common plate never floats
xpk mid CALB VSS VSS sg13_lv_nmos w=0.5u l=0.13u
cw mid VSS 10f
.ends cal_pair
