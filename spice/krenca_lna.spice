* krenca_lna: core and bias network

* bias lines run about 60 um from the bias cell to the core
.subckt krenca_lna rfin rfout ibias pd vdd vss
xcore rfin rfout vbp vbsf vdd vss krenca_core
xbias ibias pd vbp vbsf vdd vss krenca_bias
cw_vbp vbp vss 6f
cw_vbsf vbsf vss 6f
.ends krenca_lna
