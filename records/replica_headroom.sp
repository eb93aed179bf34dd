krenca replica headroom: rfout, follower current and the replica source's margin against vdd
* the core and bias are placed apart as in the noise bench, so that the follower's
* current is read from its own supply; vdd is swept from 1.6 to 1.9 V

vdd vdd 0 {vdd}
vfollower vdd_follower vdd 0
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

rs port 0 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xcore pad rfout vx vbp vbsf vdd vdd_follower 0 krenca_core
xbias ibias pd vbp vbsf vdd 0 krenca_bias
cw_vbp vbp 0 5.0f
cw_vbsf vbsf 0 19.7f

* one MPR1 unit twin at the same gate, source and drain voltages, whose drain is held by
* a copy of vbsf so that it loads nothing; ngspice cannot name a device inside XMPR1[0]
ecopy twin_drain 0 vbsf 0 1
xtwin twin_drain xbias.vbr vdd vdd sky130_fd_pr__pfet_01v8 l=1 w=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set wr_singlescale
save v(rfout) v(vbsf) v(vdd) i(vfollower) @m.xtwin.msky130_fd_pr__pfet_01v8[vdsat]
dc vdd 1.6 1.9 5m
let i3 = -1000 * i(vfollower)
let vsd = v(vdd) - v(vbsf)
let margin = vsd - abs(@m.xtwin.msky130_fd_pr__pfet_01v8[vdsat])
wrdata headroom.dat v(rfout) i3 vsd margin
meas dc rfout_1p7_v find v(rfout) at=1.7
meas dc rfout_1p8_v find v(rfout) at=1.8
meas dc i3_1p7_ma find i3 at=1.7
meas dc i3_1p8_ma find i3 at=1.8
meas dc vsd_1p7_v find vsd at=1.7
meas dc margin_1p7_v find margin at=1.7
meas dc margin_zero_vdd when margin=0
.endc
.end
