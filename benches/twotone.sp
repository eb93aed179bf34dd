krenca twotone: third-order intercept from tones at 1.0 and 1.1 GHz
.include spice/krenca_lna.spice

* the post script prints the record's floor as a margin: the largest line at odd
* multiples of 50 MHz from 0.85 to 1.25 GHz, where no product falls, under the weaker
* im3 line at -45 dBm. with a 5 ps step that margin fell to 1 dB at ss_cold on the
* schematic; a 2.5 ps step gave 15.8 dB or more there, and moved iip3 by under 0.03 dB
.option reltol=1e-7 abstol=1e-16 vntol=1e-10 method=gear maxord=2

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

* two tones of equal available power, amplitude = sqrt(8 Rs P)
vlower source middle dc 0 sin(0 3.5566m 1g)
vupper middle 0 dc 0 sin(0 3.5566m 1.1g)
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set wr_singlescale
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_45.dat v(rfout)
destroy all
alter @vlower[sin] = [ 0 11.247m 1g ]
alter @vupper[sin] = [ 0 11.247m 1.1g ]
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_35.dat v(rfout)
.endc
.end
