* wire-load case: a capacitor value that is not a number
.subckt krenca_bias ibias pd vbp vbsf vdd vss
Cw0 vbp vss 4x.f
.ends krenca_bias
