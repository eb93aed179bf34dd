krenca branch currents: the core's dc branch currents for the layout's current-density check
* each core leaf draws its supply through its own ammeter; M1 carries MP1's current (RF carries
* no dc), and M2 carries MP2's and the follower's less the mixer load's
.include build/krenca_match.spice
.include build/krenca_aux.spice
.include build/krenca_follower.spice

vdd vdd 0 {vdd}
vmatch vdd vdd_match 0
vaux vdd vdd_aux 0
vfollower vdd vdd_follower 0
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

rs port 0 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xmatch pad vx vbp vdd_match 0 krenca_match
xaux pad rfout vbp vdd_aux 0 krenca_aux
xfollower vx rfout vbsf vdd_follower 0 krenca_follower
xbias ibias pd vbp vbsf vdd 0 krenca_bias
cw_vbp vbp 0 6f
cw_vbsf vbsf 0 6f

cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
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
.endc
.end
