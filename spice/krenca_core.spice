* krenca_core: matching stage, auxiliary stage and follower

* wire loads are estimates until the core is drawn: met1/met2 at about 0.1 fF/um
* over the planned 150 x 100 um core, plus via stacks (vin 120 um, vx 80 um,
* rfout 150 um, g3 side of the follower inside its cell)
* gate resistance is not in the kit's MOS models (rgatemod = 0), so it is added
* here: 5 um poly fingers at 48 ohm/sq contacted at both ends give W/(12 L) squares,
* 133 ohm a finger, with 0.5 ohm of contact and strap in series
*   M2 (50 fingers) 3.2 ohm, M3 (10 fingers) 13.8 ohm
* M1 has no gate resistor of its own, because it sits in series with M1's channel
* noise generator and is cancelled with it

.subckt krenca_core vin rfout vbp vbsf vdd vss
xmatch vin vx vbp vdd vss krenca_match
rg2 vin vin_aux 3.2
xaux vin_aux rfout vbp vdd vss krenca_aux
rg3 vx vx_follower 13.8
xfollower vx_follower rfout vbsf vdd vss krenca_follower

* wire loads
cw_vin vin vss 12f
cw_vx vx vss 8f
cw_rfout rfout vss 15f
.ends krenca_core
