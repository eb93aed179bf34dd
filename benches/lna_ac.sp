krenca lna ac: gain of the drawn top cell at 1 GHz, core and bias network as extracted

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

vs source 0 dc 0 ac 1
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
op
echo "rfout_v = $&v(rfout)"
ac lin 3 0.9g 1.1g
let gain = db(v(rfout) / v(pad))
meas ac gain_1g_db find gain at=1g
.endc
.end
