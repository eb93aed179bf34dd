* wire-load case: flat top cell, 47 fF on vbp and 25 fF on vbsf
.subckt krenca_lna rfin rfout ibias pd vdd vss
X0 vdd vbp rfout vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
Cw0 vbp vdd 30f
Cw1 rfout vbp 1.2e-14
Cw2 vbp vbsf 5e-15
Cw3 vbsf vss 20f
Cw4 rfin rfout 99f
.ends krenca_lna
