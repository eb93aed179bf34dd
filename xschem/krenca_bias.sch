v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -300 -300 1600 -300 {lab=vdd}
N -300 400 1600 400 {lab=vss}
N -220 -240 -220 340 {lab=pdb}
N 220 340 220 320 {lab=ibias}
N 220 320 180 320 {lab=ibias}
N 180 320 180 370 {lab=ibias}
N 420 -240 420 -220 {lab=vbpd}
N 420 -220 380 -220 {lab=vbpd}
N 380 -220 380 -270 {lab=vbpd}
N 420 -220 420 340 {lab=vbpd}
N 420 40 540 40 {lab=vbpd}
N 540 100 540 130 {lab=vbp}
N 540 130 720 130 {lab=vbp}
N 720 -240 720 130 {lab=vbp}
N 920 -240 920 -220 {lab=vbr}
N 920 -220 880 -220 {lab=vbr}
N 880 -220 880 -270 {lab=vbr}
N 920 -220 920 340 {lab=vbr}
N 1320 70 1320 50 {lab=vbsf}
N 1320 50 1280 50 {lab=vbsf}
N 1280 50 1280 100 {lab=vbsf}
N 1320 340 1320 320 {lab=rep}
N 1320 320 1280 320 {lab=rep}
N 1280 320 1280 370 {lab=rep}
N 1320 -240 1320 50 {lab=vbsf}
N 1320 130 1320 320 {lab=rep}
C {devices/ipin.sym} -560 -380 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -560 -340 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -560 -300 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -560 -260 0 0 {name=p4 lab=vbsf}
C {devices/iopin.sym} -560 -220 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -560 -180 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -240 -270 0 0 {name=MI0
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {pd inverter} -300 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -240 370 0 0 {name=MI1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {pd inverter} -300 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 370 0 0 {name=MS0
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {mirror off, sinks ibias} -60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 370 0 0 {name=MN0[7:0]
L=2
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {ibias diode, long for accuracy} 140 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 370 0 0 {name=MN1[15:0]
L=2
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {0.2 mA into vbp diode} 340 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 370 0 0 {name=MN2[3:0]
L=2
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {50 uA into replica source} 840 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -270 0 0 {name=MPD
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
T {one MP1 unit at 0.2 mA} 340 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 540 70 0 0 {name=RBP
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@mult"
}
T {36 kohm, 2 MHz corner} 470 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 160 0 0 {name=CBP
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X
}
T {2 pF to vdd, holds MP vsg} 660 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -270 0 0 {name=MS1
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {pull-up on capacitor side} 640 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -270 0 0 {name=MPR0[11:0]
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {replica source diode, 50 uA} 840 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -270 0 0 {name=MS2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {replica source off} 1040 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -270 0 0 {name=MPR1[63:0]
L=1
W=10
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {16:3, 0.267 mA at low overdrive} 1240 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MR1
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
T {unit, body on source as M3} 1420 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 370 0 0 {name=MR0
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
T {unit at one M1 unit current} 1240 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 370 0 0 {name=MS3
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {vbsf to vss} 1440 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 -300 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -300 400 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} -260 -270 0 0 {name=l3 lab=pd}
C {devices/lab_pin.sym} -220 -270 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} -260 370 0 0 {name=l5 lab=pd}
C {devices/lab_pin.sym} -220 370 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -220 50 0 1 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 20 340 0 1 {name=l8 lab=ibias}
C {devices/lab_pin.sym} -20 370 0 0 {name=l9 lab=pd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} 180 370 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 220 370 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 380 370 0 0 {name=l13 lab=ibias}
C {devices/lab_pin.sym} 420 370 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 880 370 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 920 370 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 380 -270 0 0 {name=l17 lab=vbpd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 520 70 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 190 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 680 -270 0 0 {name=l21 lab=pdb}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l23 lab=vbp}
C {devices/lab_pin.sym} 880 -270 0 0 {name=l24 lab=vbr}
C {devices/lab_pin.sym} 920 -270 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l26 lab=vbr}
C {devices/lab_pin.sym} 1080 -270 0 0 {name=l27 lab=pdb}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 1280 -270 0 0 {name=l29 lab=vbr}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l31 lab=vbsf}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l32 lab=rep}
C {devices/lab_pin.sym} 1280 370 0 0 {name=l33 lab=rep}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1320 -160 0 1 {name=l35 lab=vbsf}
C {devices/lab_pin.sym} 1520 340 0 1 {name=l36 lab=vbsf}
C {devices/lab_pin.sym} 1480 370 0 0 {name=l37 lab=pd}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l38 lab=vss}
