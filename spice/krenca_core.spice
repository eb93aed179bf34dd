* krenca_core: matching stage, auxiliary stage and follower

* the drawn core; its extraction carries the wiring, gate resistance, strap resistance
* and the follower's well junction (make extract). vx and vdd_follower are ports so
* that the noise bench can probe vx and read the follower's current

.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
xmatch vin vx vbp vdd vss krenca_match
xaux vin rfout vbp vdd vss krenca_aux
xfollower vx rfout vbsf vdd_follower vss krenca_follower
.ends krenca_core
