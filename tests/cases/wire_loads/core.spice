* wire-load case: core alone, 35 fF on vbp and 2 fF on vbsf
.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
Cw0 vbp vdd 25f
Cw1 rfout vbp 10f
Cw2 vbsf vss 2f
Cw3 vin vss 80f
.ends krenca_core
