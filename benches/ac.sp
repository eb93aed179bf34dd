krenca ac: gain from the pad and input match, 0.3 to 1.5 GHz
.include spice/krenca_lna.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

* source, board dc block and pad
vs source 0 dc 0 ac 1
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set wr_singlescale
op
echo "rfout_v = $&v(rfout)"
ac lin 25 0.3g 1.5g
let gain = db(v(rfout) / v(pad))
let s11 = db(2 * v(port) - 1)
meas ac gain_min_db min gain
meas ac s11_max_db max s11
meas ac gain_1g_db find gain at=1g
wrdata ac.dat gain s11
.endc
.end
