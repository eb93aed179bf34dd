krenca compression: one tone at 1 GHz stepped from -30 to 0 dBm in 2 dB steps
.include spice/krenca_lna.spice

* a 25 ps step moved the gain change from -30 to -6 dBm by 0.001 dB against 10 ps
.option method=gear maxord=2

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

* source amplitude sqrt(8 Rs P), each level held 150 ns up to -12 dBm, 300 ns from -10 dBm
* and 450 ns from -4 dBm. under a large tone rfout's dc level climbs, and the gain follows
* it with a time constant of about 160 ns (a -30 dBm step settles within 20 ns). every
* step starts on a whole cycle, so the tone keeps its phase. krenca.compression holds the
* same schedule and checks the source's level in every step
venvelope envelope 0 pwl(0 0
+ 1n 20m 150n 20m
+ 151n 25.179m 300n 25.179m
+ 301n 31.698m 450n 31.698m
+ 451n 39.905m 600n 39.905m
+ 601n 50.238m 750n 50.238m
+ 751n 63.246m 900n 63.246m
+ 901n 79.621m 1050n 79.621m
+ 1051n 100.24m 1200n 100.24m
+ 1201n 126.19m 1350n 126.19m
+ 1351n 158.87m 1500n 158.87m
+ 1501n 200m 1800n 200m
+ 1801n 251.79m 2100n 251.79m
+ 2101n 316.98m 2400n 316.98m
+ 2401n 399.05m 2850n 399.05m
+ 2851n 502.38m 3300n 502.38m
+ 3301n 632.46m 3750n 632.46m)
btone source 0 v = v(envelope) * sin(2 * pi * 1g * time)
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set wr_singlescale
tran 25p 3750n 0 25p
linearize v(source) v(pad) v(rfout)
wrdata compression.dat v(source) v(pad) v(rfout)
.endc
.end
