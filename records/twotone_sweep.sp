krenca twotone_sweep: tones at 1.0 and 1.1 GHz from -45 to -20 dBm per tone
.include spice/krenca_lna.spice

* solver settings and step as in benches/twotone.sp, so the -45 dBm level repeats that bench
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

* -45 dBm
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_45.dat v(rfout)
destroy all

* -40 dBm
alter @vlower[sin] = [ 0 6.3246m 1g ]
alter @vupper[sin] = [ 0 6.3246m 1.1g ]
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_40.dat v(rfout)
destroy all

* -35 dBm
alter @vlower[sin] = [ 0 11.247m 1g ]
alter @vupper[sin] = [ 0 11.247m 1.1g ]
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_35.dat v(rfout)
destroy all

* -30 dBm
alter @vlower[sin] = [ 0 20m 1g ]
alter @vupper[sin] = [ 0 20m 1.1g ]
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_30.dat v(rfout)
destroy all

* -25 dBm
alter @vlower[sin] = [ 0 35.566m 1g ]
alter @vupper[sin] = [ 0 35.566m 1.1g ]
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_25.dat v(rfout)
destroy all

* -20 dBm
alter @vlower[sin] = [ 0 63.246m 1g ]
alter @vupper[sin] = [ 0 63.246m 1.1g ]
tran 2.5p 25n 0 2.5p
linearize v(rfout)
wrdata twotone_20.dat v(rfout)
.endc
.end
