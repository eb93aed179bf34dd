v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 20 370 20 350 {lab=ibias}
N 20 350 -20 350 {lab=ibias}
N -20 350 -20 400 {lab=ibias}
N 270 30 270 50 {lab=vbpd}
N 270 50 230 50 {lab=vbpd}
N 230 50 230 0 {lab=vbpd}
N 920 30 920 50 {lab=vbr}
N 920 50 880 50 {lab=vbr}
N 880 50 880 0 {lab=vbr}
N 1170 220 1170 200 {lab=vbsf}
N 1170 200 1130 200 {lab=vbsf}
N 1130 200 1130 250 {lab=vbsf}
N 1170 370 1170 350 {lab=rep}
N 1170 350 1130 350 {lab=rep}
N 1130 350 1130 400 {lab=rep}
C {devices/ipin.sym} -620 -300 0 0 {name=p1 lab=ibias}
C {devices/ipin.sym} -620 -260 0 0 {name=p2 lab=pd}
C {devices/opin.sym} -620 -220 0 0 {name=p3 lab=vbp}
C {devices/opin.sym} -620 -180 0 0 {name=p4 lab=vbsf}
C {devices/iopin.sym} -620 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -620 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN0[7:0]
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
T {ibias diode, long for accuracy} -60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 400 0 0 {name=MN1[15:0]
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
T {0.2 mA into vbp diode} 190 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MN2[3:0]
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
T {50 uA into replica source diode} 440 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 0 0 0 {name=MPD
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
T {one MP1 unit at 0.2 mA} 190 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 60 0 0 {name=RBP
W=0.35
L=35
model=res_high_po
spiceprefix=X
mult=1
}
T {36 kohm, 2 MHz corner} 390 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 60 0 0 {name=CBP
model=cap_mim_m3_1
W=32
L=32
MF=1
spiceprefix=X
}
T {2 pF to vdd, holds MP vsg} 540 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPR0[11:0]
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
T {replica source diode, 50 uA} 840 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1150 0 0 0 {name=MPR1[63:0]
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
T {16:3, 0.267 mA at low overdrive} 1090 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 250 0 0 {name=MR1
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
T {unit, body on source as M3} 1090 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1150 400 0 0 {name=MR0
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
T {unit, one M1 unit current} 1090 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 400 0 0 {name=MS0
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
T {mirror gates off, sinks ibias} -310 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -150 0 0 {name=MS1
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
T {vbp to vdd, capacitor side} 640 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -150 0 0 {name=MS2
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
T {replica source off} 1340 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MS3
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
T {vbsf to vss} 1340 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -150 0 0 {name=MI0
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
T {pd inverter} -310 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 0 0 0 {name=MI1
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
T {pd inverter} -310 60 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -20 400 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 20 430 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 270 370 0 1 {name=l4 lab=vbpd}
C {devices/lab_pin.sym} 270 430 0 1 {name=l5 lab=vss}
C {devices/lab_pin.sym} 230 400 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 270 400 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 370 0 1 {name=l8 lab=vbr}
C {devices/lab_pin.sym} 520 430 0 1 {name=l9 lab=vss}
C {devices/lab_pin.sym} 480 400 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 520 400 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 230 0 0 0 {name=l12 lab=vbpd}
C {devices/lab_pin.sym} 270 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 270 0 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 450 30 0 1 {name=l15 lab=vbpd}
C {devices/lab_pin.sym} 450 90 0 1 {name=l16 lab=vbp}
C {devices/lab_pin.sym} 430 60 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 600 30 0 1 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 600 90 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l20 lab=vbr}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 920 0 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1170 -30 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1170 30 0 1 {name=l24 lab=vbsf}
C {devices/lab_pin.sym} 1130 0 0 0 {name=l25 lab=vbr}
C {devices/lab_pin.sym} 1170 0 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1130 250 0 0 {name=l27 lab=vbsf}
C {devices/lab_pin.sym} 1170 280 0 1 {name=l28 lab=rep}
C {devices/lab_pin.sym} 1170 250 0 1 {name=l29 lab=rep}
C {devices/lab_pin.sym} 1130 400 0 0 {name=l30 lab=rep}
C {devices/lab_pin.sym} 1170 430 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1170 400 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} -230 370 0 1 {name=l33 lab=ibias}
C {devices/lab_pin.sym} -230 430 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} -270 400 0 0 {name=l35 lab=pd}
C {devices/lab_pin.sym} -230 400 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l39 lab=pdb}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1420 -180 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1420 -120 0 1 {name=l42 lab=vbr}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l43 lab=pdb}
C {devices/lab_pin.sym} 1420 -150 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l45 lab=vbsf}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l47 lab=pd}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} -230 -180 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -230 -120 0 1 {name=l50 lab=pdb}
C {devices/lab_pin.sym} -270 -150 0 0 {name=l51 lab=pd}
C {devices/lab_pin.sym} -230 -150 0 1 {name=l52 lab=vdd}
C {devices/lab_pin.sym} -230 -30 0 1 {name=l53 lab=pdb}
C {devices/lab_pin.sym} -230 30 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -270 0 0 0 {name=l55 lab=pd}
C {devices/lab_pin.sym} -230 0 0 1 {name=l56 lab=vss}
