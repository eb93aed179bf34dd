v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {12 units, rin below 50 ohm} 170 60 0 0 0.2 0.2 {}
T {16 units carry m1's 3.2 mA} 180 -215 0 0 0.2 0.2 {}
T {l 2.69 rather than 2.245: gain and noise margin at ff, 1.7 V, 85 C} 80 -30 0 0 0.2 0.2 {}
N 420 -130 420 -100 {lab=vx}
N 420 -100 420 10 {lab=vx}
N 250 -100 420 -100 {lab=vx}
N 250 -100 250 -90 {lab=vx}
N 420 -100 520 -100 {lab=vx}
N 250 -30 250 40 {lab=vin}
N 250 40 380 40 {lab=vin}
N 150 40 250 40 {lab=vin}
N 300 -160 380 -160 {lab=vbp}
N 420 -240 420 -190 {lab=vdd}
N 420 -160 470 -160 {lab=vdd}
N 420 70 420 120 {lab=vss}
N 420 40 470 40 {lab=vss}
N 190 -60 230 -60 {lab=vss}
C {devices/ipin.sym} 150 40 0 0 {name=p1 lab=vin}
C {devices/opin.sym} 520 -100 0 0 {name=p2 lab=vx}
C {devices/ipin.sym} 300 -160 0 0 {name=p3 lab=vbp}
C {devices/iopin.sym} 420 -240 3 0 {name=p4 lab=vdd}
C {devices/iopin.sym} 420 120 1 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 40 0 0 {name=M1[11:0]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -160 0 0 {name=MP1[15:0]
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
C {sky130_fd_pr/res_high_po.sym} 250 -60 0 0 {name=RF
W=5.73
L=2.69
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"}
C {devices/lab_pin.sym} 470 -160 2 0 {name=p6 lab=vdd}
C {devices/lab_pin.sym} 470 40 2 0 {name=p7 lab=vss}
C {devices/lab_pin.sym} 190 -60 0 0 {name=p8 lab=vss}
