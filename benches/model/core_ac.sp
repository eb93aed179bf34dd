krenca model core_ac: small-signal sweep and noise of the core block bench
* python3 -m krenca.model adds the corner's header, the cells, krenca_lna and the
* parameters vbp_op and vbsf_op (the whole circuit's operating point) below the title

vdd vdd 0 {vdd}
vbp vbp 0 {vbp_op}
vbsf vbsf 0 {vbsf_op}

* source, board dc block and pad
vs source 0 dc 0 ac 1
rs source port 50 noisy=0
cblock port pad 1n
cpad pad 0 150f

xcore pad rfout vx vbp vbsf vdd vdd 0 krenca_core

* mixer load
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0

.control
set num_threads=1
set wr_singlescale
set numdgt=10
op
let rfout_v = v(rfout)
print rfout_v
ac dec 250 10meg 30g
wrdata core_ac.dat v(rfout) v(pad)
noise v(rfout) vs lin 25 0.3g 1.5g
setplot noise1
wrdata core_noise.dat onoise_spectrum
ac lin 25 0.3g 1.5g
wrdata core_noise_ac.dat v(rfout) v(pad) v(source)
.endc
.end
