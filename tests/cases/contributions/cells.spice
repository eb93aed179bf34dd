* a small core in the form of the project's extraction: two M1 fingers, one finger of
* each other device, a dummy, and gate resistors numbered apart from their devices
.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
X0 vx_rf_contacts vin vss sky130_fd_pr__res_high_po_5p73 l=2.69
X1 xfollower_g3 vbsf vss sky130_fd_pr__res_high_po_0p35 l=40
X2 xfollower_g3 vx sky130_fd_pr__cap_mim_m3_1 l=22.63 w=22.63
Cw0 rfout vss 1.2e-14
X3 vx_m1_drain vin_vin_bus_gate7 vss_common_source vss sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33
+ as=0.825 ps=5.33 w=5 l=0.15
X4 vss_common_source vin_vin_bus_gate2 vx_m1_drain vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X5 rfout_m2_drain vin_vin_bus_gate1 vss_common_source vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X6 vdd_follower xfollower_g3_gate0 rfout rfout sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
X7 vx vbp_gate4 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X8 vdd vbp_gate3 rfout vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.5
X9 vss vss_gate5 vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
rstrap_common_source vss_common_source vss 0.05
rstrap_m1_drain vx_m1_drain vx 1.0
rstrap_m2_drain rfout_m2_drain rfout 0.3
rstrap_vin_bus vin_vin_bus vin 0.35
rstrap_rf_contacts vx_rf_contacts vx 0.65
rgate0 xfollower_g3 xfollower_g3_gate0 206.529 scale='(rp1*2.77778+rcp1/2)/206.529'
rgate1 vin_vin_bus vin_vin_bus_gate1 103.26
rgate2 vin_vin_bus vin_vin_bus_gate2 206.529
rgate3 vbp vbp_gate3 112.807
rgate4 vbp vbp_gate4 56.4
rgate5 vss vss_gate5 206.529
rgate7 vin_vin_bus vin_vin_bus_gate7 412.0
cjunction rfout vdd 2.25e-14 scale='(8.41e-11*sw_pw_dnw_cj-9.64e-15)/2.25e-14'
.ends krenca_core

.subckt krenca_bias ibias pd vbp vbsf vdd vss
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ nrd='0.29 / W' mult=1 m=1
XRBP vbp vbpd vss sky130_fd_pr__res_high_po W=0.35 L=35 mult=1
.ends krenca_bias
