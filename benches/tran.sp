krenca tran: whole circuit from power-down, gain of a 1 GHz tone and idle current
.include spice/krenca_lna.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)

* -40 dBm tone from 1.6 us, after start-up
vs source 0 dc 0 sin(0 6.3246m 1g 1.6u)
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set wr_singlescale
tran 5p 1.63u 1.58u 20p
linearize v(pad) v(rfout) vdd#branch
let idd = -vdd#branch
wrdata tran.dat v(pad) v(rfout) idd
.endc
.end
