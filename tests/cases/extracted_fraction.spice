* a device whose width is not a whole number of drawn fingers
.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
X0 vx vin vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.15
.ends
