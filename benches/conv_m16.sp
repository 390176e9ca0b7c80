conv_m16: whole readout at -16 g, calibrated, bitstream density against the charge balance
.param accel=-16
vtm0 tmode0 0 0
vtm1 tmode1 0 0
.include conv.inc
.include conv.ctl
