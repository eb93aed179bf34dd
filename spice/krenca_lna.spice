* krenca_lna: core and bias network

* vfollower is a 0 V ammeter in the follower's drain line, so that a testbench can
* read the follower's current as i(v.xdut.vfollower)

.subckt krenca_lna rfin rfout ibias pd vdd vss
xcore rfin rfout vx vbp vbsf vdd vdd_follower vss krenca_core
vfollower vdd vdd_follower 0
xbias ibias pd vbp vbsf vdd vss krenca_bias
.ends krenca_lna
