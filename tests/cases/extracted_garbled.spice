* a device line cut short
.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
X0 vx vin sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2
.ends
