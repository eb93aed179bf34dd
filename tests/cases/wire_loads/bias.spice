* wire-load case: bias network alone, 4 fF on vbp and 3 fF on vbsf
.subckt krenca_bias ibias pd vbp vbsf vdd vss
Cw0 untied_substrate vbp 4f
Cw1 vbsf vss 3e-15
.ends krenca_bias
