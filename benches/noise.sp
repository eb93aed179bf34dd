krenca noise: noise figure from .noise, and the residual of the matching device's noise
* the core and bias are placed apart from krenca_lna, with its wire loads between them,
* so that vx can be probed with a current (as the matching device's drain noise) and the
* follower's current read

vdd vdd 0 {vdd}
vfollower vdd_follower 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

* source, board dc block and pad
vs source 0 dc 0 ac 1
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xcore pad rfout vx vbp vbsf vdd vdd_follower 0 krenca_core
xbias ibias pd vbp vbsf vdd 0 krenca_bias
cw_vbp vbp 0 5.0f
cw_vbsf vbsf 0 19.7f
iprobe 0 vx dc 0 ac 0

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set wr_singlescale
op
let i3 = -1000 * i(vfollower)
echo "i3_ma = $&i3"
echo "rfout_v = $&v(rfout)"
noise v(rfout) vs lin 25 0.3g 1.5g
setplot noise1
wrdata noise.dat inoise_spectrum
alter @vs[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 25 0.3g 1.5g
wrdata probe.dat v(rfout) v(vx)
.endc
.end
