krenca unit noise: channel noise and gm of one NMOS unit finger and one MP2 unit at bias
* each device has its drain held by a dc source through a noiseless 1 ohm sense
* resistor, so the output noise density over 1 ohm is the drain current noise S_id;
* the gate voltage is found by a dc sweep that hits the unit current, and gm and gds
* are the slopes of dc sweeps at that point; gamma = S_id / (4 k T gm)

* NMOS unit: nfet_01v8_lvt L 0.15, W 10, two 5 um fingers, at the M2 unit current
* 0.267 mA with vds = rfout, about 0.73 V
vdn dn_supply 0 0.73
rsn dn_supply dn 1 noisy=0
vgn gn 0 dc 0.7 ac 1
xn dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt l=0.15 w=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0

* PMOS unit: pfet_01v8_lvt L 0.5, W 5, at the MP2 unit current 0.19 mA with
* vsd = vdd - rfout, about 1.07 V
vsp sp 0 1.8
vdp dp_supply 0 0.73
rsp dp_supply dp 1 noisy=0
vgp gp 0 dc 1.0 ac 1
xp dp gp sp sp sky130_fd_pr__pfet_01v8_lvt l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0

.control
set wr_singlescale

* NMOS: gate voltage for 0.267 mA, gm from the gate sweep, gds from a drain sweep
dc vgn 0.4 1.0 0.5m
let idn = -i(vdn)
let gmn = deriv(idn)
meas dc vgn_set when idn=0.267m
meas dc gmn_set find gmn when idn=0.267m
set vgn_value = "$&vgn_set"
set gmn_value = "$&gmn_set"
alter vgn dc = $vgn_value
dc vdn 0.6 0.9 1m
let idn = -i(vdn)
let gdsn = deriv(idn)
meas dc gdsn_set find gdsn at=0.73
set gdsn_value = "$&gdsn_set"
* the integrated plot is current after .noise: over a 20 MHz band around 1 GHz the
* density is flat, so S_id = onoise_total^2 / 20 MHz
noise v(dn) vgn lin 2 0.99g 1.01g
let sidn = onoise_total * onoise_total / 20e6
let gamman = sidn / (4 * 1.380649e-23 * (273.15 + 27) * $gmn_value)
echo "nmos_vgs_v = $vgn_value"
let gmn_ms = 1000 * $gmn_value
let gdsn_us = 1e6 * $gdsn_value
echo "nmos_gm_ms = $&gmn_ms"
echo "nmos_gds_us = $&gdsn_us"
echo "nmos_sid = $&sidn"
echo "nmos_gamma = $&gamman"

* PMOS: gate voltage for 0.19 mA out of the drain, gm and gds likewise
dc vgp 0.3 1.4 0.5m
let idp = abs(i(vdp))
let gmp = abs(deriv(idp))
meas dc vgp_set when idp=0.19m
meas dc gmp_set find gmp when idp=0.19m
set vgp_value = "$&vgp_set"
set gmp_value = "$&gmp_set"
alter vgp dc = $vgp_value
dc vdp 0.6 0.9 1m
let idp = abs(i(vdp))
let gdsp = abs(deriv(idp))
meas dc gdsp_set find gdsp at=0.73
set gdsp_value = "$&gdsp_set"
noise v(dp) vgp lin 2 0.99g 1.01g
let sidp = onoise_total * onoise_total / 20e6
let gammap = sidp / (4 * 1.380649e-23 * (273.15 + 27) * $gmp_value)
let vsgp = 1.8 - $vgp_value
let gmp_ms = 1000 * $gmp_value
let gdsp_us = 1e6 * $gdsp_value
echo "pmos_vsg_v = $&vsgp"
echo "pmos_gm_ms = $&gmp_ms"
echo "pmos_gds_us = $&gdsp_us"
echo "pmos_sid = $&sidp"
echo "pmos_gamma = $&gammap"
.endc
.end
