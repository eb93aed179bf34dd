krenca stability: K and mu from S-parameters, 10 MHz to 10 GHz, 50 ohm ports
.include spice/krenca_lna.spice

vdd vdd 0 {vdd}
ibias 0 ibias 100u
rpd pd_drive pd 1k
vpd pd_drive 0 0

* port 1: board dc block and pad
vport1 source1 0 dc 0 ac 1
rport1 source1 port1 50 noisy=0
cblock1 port1 pad 1n
cpad pad 0 150f

xdut pad rfout ibias pd vdd 0 krenca_lna

* mixer load stays on the pin; port 2 is dc-blocked so that it moves no bias
cmixer rfout 0 150f
rmixer rfout 0 2k noisy=0
cblock2 rfout port2 1n
rport2 port2 source2 50 noisy=0
vport2 source2 0 dc 0 ac 0

.control
set wr_singlescale
op
let idd = -1000 * i(vdd)
echo "idd_op_ma = $&idd"
echo "rfout_v = $&v(rfout)"
ac dec 40 10meg 10g
wrdata forward.dat v(port1) v(port2)
alter @vport1[acmag] = 0
alter @vport2[acmag] = 1
ac dec 40 10meg 10g
wrdata reverse.dat v(port1) v(port2)
.endc
.end
