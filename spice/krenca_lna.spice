* krenca_lna: core and bias network

.subckt krenca_lna rfin rfout ibias pd vdd vss
xcore rfin rfout vx vbp vbsf vdd vdd vss krenca_core
xbias ibias pd vbp vbsf vdd vss krenca_bias
.ends krenca_lna
