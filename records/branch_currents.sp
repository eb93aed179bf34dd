krenca branch currents: the core's and the bias network's dc branch currents for the layout's current-density check
* each core leaf draws its supply through its own ammeter; M1 carries MP1's current (RF carries
* no dc), and M2 carries MP2's and the follower's less the mixer load's
* the bias network draws its supply through one more; MN0 carries the 100 uA reference, MN1
* carries MPD's current, MR0 and MR1 carry MPR1's, and MN2 and MPR0 the rest of the bias supply
.include build/krenca_match.spice
.include build/krenca_aux.spice
.include build/krenca_follower.spice

vdd vdd 0 {vdd}
vmatch vdd vdd_match 0
vaux vdd vdd_aux 0
vfollower vdd vdd_follower 0
vbias vdd vdd_bias 0
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

rs port 0 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xmatch pad vx vbp vdd_match 0 krenca_match
xaux pad rfout vbp vdd_aux 0 krenca_aux
xfollower vx rfout vbsf vdd_follower 0 krenca_follower
xbias ibias pd vbp vbsf vdd_bias 0 krenca_bias
cw_vbp vbp 0 5.0f
cw_vbsf vbsf 0 19.7f

cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
save all @m.xbias.xmr0.msky130_fd_pr__nfet_01v8_lvt[id] @m.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id]
op
let mp1 = 1000 * i(vmatch)
let mp2 = 1000 * i(vaux)
let m3 = 1000 * i(vfollower)
let m2 = mp2 + m3 - v(rfout) / 2
echo "mp1_ma = $&mp1"
echo "mp2_ma = $&mp2"
echo "m3_ma = $&m3"
echo "m1_ma = $&mp1"
echo "m2_ma = $&m2"
let mpd = 1000 * abs(@m.xbias.xmpd.msky130_fd_pr__pfet_01v8_lvt[id])
let mr = 1000 * abs(@m.xbias.xmr0.msky130_fd_pr__nfet_01v8_lvt[id])
let mpr0 = 1000 * i(vbias) - mpd - mr
echo "mn1_ma = $&mpd"
echo "mn2_ma = $&mpr0"
echo "mpd_ma = $&mpd"
echo "mpr0_ma = $&mpr0"
echo "mpr1_ma = $&mr"
echo "mr_ma = $&mr"
.endc
.end
