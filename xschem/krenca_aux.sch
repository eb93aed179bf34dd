v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 -90 20 -60 {lab=rfout}
N 20 -60 20 -30 {lab=rfout}
N 20 -60 120 -60 {lab=rfout}
N -120 0 -20 0 {lab=vin}
N -120 -120 -20 -120 {lab=vbp}
C {devices/ipin.sym} -120 0 0 0 {name=p1 lab=vin}
C {devices/opin.sym} 120 -60 0 0 {name=p2 lab=rfout}
C {devices/ipin.sym} -120 -120 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} 20 -150 3 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 20 30 1 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M2[34:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -120 0 0 {name=MP2[38:0]
L=0.5
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 0 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l2 lab=vdd}
T {35 units, gm2 = 5 gm3, near 1 + RF/Rs;
35 rather than 25 for noise figure margin at ss, 85 C} 80 10 0 0 0.2 0.2 {}
T {39 units at 0.19 mA, 7.4 mA: leaves i3 = 7 M3 units
at the M2 unit current} 80 -150 0 0 0.2 0.2 {}
