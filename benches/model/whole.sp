krenca model whole: bias between the blocks and the transistors' gain at 1 GHz
* python3 -m krenca.model adds the corner's header, the cells and krenca_lna below the title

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
set num_threads=1
set wr_singlescale
set numdgt=10
op
let vbp_v = v(xdut.vbp)
let vbsf_v = v(xdut.vbsf)
let rfout_v = v(rfout)
print vbp_v vbsf_v rfout_v
ac lin 25 0.3g 1.5g
let gain = db(v(rfout) / v(pad))
meas ac gain_1g_db find gain at=1g
.endc
.end
