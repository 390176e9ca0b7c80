conv_zero: whole readout at 0 g, calibrated, bitstream density against the charge balance
.param accel=0
vtm0 tmode0 0 0
vtm1 tmode1 0 0
.include conv.inc
.include conv.ctl
