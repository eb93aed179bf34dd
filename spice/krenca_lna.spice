* krenca_lna: core and bias network

* wire loads between core and bias: the capacitance that the flat extraction of the top
* cell finds on each bias line, less what the extractions of the core and the bias network
* alone find on it (python3 -m krenca.wire_loads after make extract); the noise bench
* repeats them

.subckt krenca_lna rfin rfout ibias pd vdd vss
xcore rfin rfout vx vbp vbsf vdd vdd vss krenca_core
xbias ibias pd vbp vbsf vdd vss krenca_bias
cw_vbp vbp vss 5.0f
cw_vbsf vbsf vss 19.7f
.ends krenca_lna
