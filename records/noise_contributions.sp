krenca noise contributions at 0.3, 1.0 and 1.5 GHz
.include spice/krenca_lna.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

* source, board dc block and pad, as in the noise bench
vs source 0 dc 0 ac 1
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

* 0.1 GHz steps, so that the sweep holds 0.3, 1.0 and 1.5 GHz
.control
set wr_singlescale
set wr_vecnames
noise v(rfout) vs lin 13 0.3g 1.5g 1
setplot noise1
wrdata contributions.dat all
.endc
.end
