* a flat core netlist in the form of signoff extract, with one line of each kind
.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
X0 vx vin vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=2.9 ps=21.16 w=10 l=0.15 nf=2
X1 vss vin rfout vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58
+ w=350 l=0.15
X2 vdd_follower xfollower_g3 rfout rfout sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=14
X3 vx vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X4 vdd vbp rfout vdd sky130_fd_pr__pfet_01v8_lvt w=5u l=0.5u
X5 xfollower_g3 vx sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
X6 vx vin vss sky130_fd_pr__res_high_po_5p73 w=5.73 l=2.69
C0 vin vss 12.5f
C1 rfout vdd 3.1f
.ends
