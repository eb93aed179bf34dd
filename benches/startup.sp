krenca startup: release of power-down until supply current and output settle
.include spice/krenca_lna.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 pwl(0 {vdd} 500n {vdd} 500.1n 0)

vs source 0 dc 0
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set wr_singlescale
tran 1n 3u 0 1n
linearize v(rfout) vdd#branch
let idd = -vdd#branch
wrdata startup.dat v(rfout) idd
.endc
.end
