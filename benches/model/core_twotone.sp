krenca model core_twotone: third-order term of the core block bench
* python3 -m krenca.model adds the corner's header, the cells, krenca_lna and the
* parameters vbp_op, vbsf_op and tone_v (the source amplitude of each tone) below the title
.option reltol=1e-7 abstol=1e-16 vntol=1e-10 method=gear maxord=2

vdd vdd 0 {vdd}
vbp vbp 0 {vbp_op}
vbsf vbsf 0 {vbsf_op}

* two tones of equal available power
vlower source middle dc 0 sin(0 {tone_v} 1g)
vupper middle 0 dc 0 sin(0 {tone_v} 1.1g)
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
tran 2.5p 25n 0 2.5p
linearize v(pad) v(rfout)
wrdata core_twotone.dat v(pad) v(rfout)
.endc
.end
