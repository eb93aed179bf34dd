* run at tt, 1.8 V, 27 C
.include /pdk/models/corner.spice
.include cells.spice
.subckt krenca_lna rfin rfout ibias pd vdd vss
xcore rfin rfout vx vbp vbsf vdd vdd vss krenca_core
xbias ibias pd vbp vbsf vdd vss krenca_bias
cw_vbp vbp vss 6f
.ends krenca_lna
vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0
vs source 0 dc 0 ac 1
rs source port 50 noisy=0
cblock port pad 1n
xdut pad rfout ibias pd vdd 0 krenca_lna
.control
set wr_singlescale
noise v(rfout) vs lin 4 0.3g 1.5g 1
setplot noise1
wrdata contributions.dat all
.endc
.end
