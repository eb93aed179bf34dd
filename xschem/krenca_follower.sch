v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -260 0 -200 0 {lab=vx}
N -140 0 -120 0 {lab=g3}
N -120 0 -80 0 {lab=g3}
N -80 0 -20 0 {lab=g3}
N -120 0 -120 50 {lab=g3}
N -120 110 -120 160 {lab=vbsf}
N 20 30 20 80 {lab=rfout}
N 20 80 120 80 {lab=rfout}
N 20 -30 20 -80 {lab=vdd}
C {devices/ipin.sym} -260 0 0 0 {name=p1 lab=vx}
C {devices/iopin.sym} 120 80 1 0 {name=p2 lab=rfout}
C {devices/ipin.sym} -120 160 3 0 {name=p3 lab=vbsf}
C {devices/iopin.sym} 20 -80 3 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -140 80 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M3[6:0]
L=0.15
W=10
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=rfout}
C {devices/lab_pin.sym} -80 0 0 0 {name=l2 lab=g3}
C {sky130_fd_pr/cap_mim_m3_1.sym} -170 0 1 0 {name=CC
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X
}
C {sky130_fd_pr/res_high_po.sym} -120 80 0 0 {name=RB
W=0.35
L=40
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
T {7 units in deep n-well, body on source: gm3 = gm2 / 5} 80 -40 0 0 0.2 0.2 {}
T {2 pF, bottom plate c1 on vx} -260 -70 0 0 0.2 0.2 {}
T {40 kohm, 1.9 MHz corner with cc} -360 110 0 0 0.2 0.2 {}
T {the p-well island's junction to deep n-well is not drawn here:
the project's extraction adds it from the layout (kit pw2dn
capacitance at the corner, its diode model raises the
two-tone floor)} 240 20 0 0 0.2 0.2 {}
