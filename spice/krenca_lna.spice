* krenca_lna: core and bias network

* wire loads between core and bias, 60 um of met2 at about 0.1 fF/um for each bias line;
* the noise bench repeats them

.subckt krenca_lna rfin rfout ibias pd vdd vss
xcore rfin rfout vx vbp vbsf vdd vdd vss krenca_core
xbias ibias pd vbp vbsf vdd vss krenca_bias
cw_vbp vbp vss 6f
cw_vbsf vbsf vss 6f
.ends krenca_lna
