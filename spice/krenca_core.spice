* krenca_core: matching stage, auxiliary stage and follower

* wire loads are estimates until the core is drawn: met1/met2 at about 0.1 fF/um
* over the planned 150 x 100 um core, plus via stacks (vin 120 um, vx 80 um,
* rfout 150 um), and the bias lines from the bias cell (60 um each)
* gate resistance is not in the kit's MOS models (rgatemod = 0), so it is added
* here: 5 um poly fingers at 48 ohm/sq contacted at both ends give W/(12 L) squares,
* 133 ohm a finger, with 0.5 ohm of contact and strap in series
*   M2 (70 fingers) 2.4 ohm, M3 (14 fingers) 10.0 ohm
* M1's gate resistance is left out: to first order its noise drives M1's drain like
* M1's own channel noise, which the auxiliary path cancels
* vx and vdd_follower are ports only so that the noise bench can probe vx and read
* the follower's current; krenca_lna ties vdd_follower to vdd

.subckt krenca_core vin rfout vx vbp vbsf vdd vdd_follower vss
xmatch vin vx vbp vdd vss krenca_match
rg2 vin vin_aux 2.4
xaux vin_aux rfout vbp vdd vss krenca_aux
rg3 vx vx_follower 10.0
xfollower vx_follower rfout vbsf vdd_follower vss krenca_follower

* wire loads
cw_vin vin vss 12f
cw_vx vx vss 8f
cw_rfout rfout vss 15f
cw_vbp vbp vss 6f
cw_vbsf vbsf vss 6f
.ends krenca_core
