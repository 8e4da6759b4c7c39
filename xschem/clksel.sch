v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -960 0 0 {name=p3 lab=c0}
C {ipin.sym} -300 -940 0 0 {name=p4 lab=c1}
C {ipin.sym} -300 -920 0 0 {name=p5 lab=c2}
C {ipin.sym} -300 -900 0 0 {name=p6 lab=sel[1:0]}
C {opin.sym} -300 -880 0 0 {name=p7 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -970 0 1 {name=l2 lab=s0b}
C {lab_pin.sym} 80 -1000 0 0 {name=l3 lab=sel[0]}
C {lab_pin.sym} 120 -1000 0 1 {name=l4 lab=vdd}
T {static decode, identical in all branches} 250 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -820 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -850 0 1 {name=l5 lab=s0b}
C {lab_pin.sym} 120 -790 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 80 -820 0 0 {name=l7 lab=sel[0]}
C {lab_pin.sym} 120 -820 0 1 {name=l8 lab=vss}
T {static decode, identical in all branches} 250 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 120 -610 0 1 {name=l10 lab=s1b}
C {lab_pin.sym} 80 -640 0 0 {name=l11 lab=sel[1]}
C {lab_pin.sym} 120 -640 0 1 {name=l12 lab=vdd}
T {static decode, identical in all branches} 250 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -460 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -490 0 1 {name=l13 lab=s1b}
C {lab_pin.sym} 120 -430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 80 -460 0 0 {name=l15 lab=sel[1]}
C {lab_pin.sym} 120 -460 0 1 {name=l16 lab=vss}
T {static decode, identical in all branches} 250 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -280 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 120 -250 0 1 {name=l18 lab=dec0_px}
C {lab_pin.sym} 80 -280 0 0 {name=l19 lab=sel[1]}
C {lab_pin.sym} 120 -280 0 1 {name=l20 lab=vdd}
T {static decode, identical in all branches} 250 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l21 lab=dec0_px}
C {lab_pin.sym} 120 -70 0 1 {name=l22 lab=e0}
C {lab_pin.sym} 80 -100 0 0 {name=l23 lab=sel[0]}
C {lab_pin.sym} 120 -100 0 1 {name=l24 lab=vdd}
T {static decode, identical in all branches} 250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l25 lab=e0}
C {lab_pin.sym} 120 110 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 80 80 0 0 {name=l27 lab=sel[1]}
C {lab_pin.sym} 120 80 0 1 {name=l28 lab=vss}
T {static decode, identical in all branches} 250 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 260 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l29 lab=e0}
C {lab_pin.sym} 120 290 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 80 260 0 0 {name=l31 lab=sel[0]}
C {lab_pin.sym} 120 260 0 1 {name=l32 lab=vss}
T {static decode, identical in all branches} 250 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=M9 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 120 470 0 1 {name=l34 lab=dec1_px}
C {lab_pin.sym} 80 440 0 0 {name=l35 lab=sel[1]}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=vdd}
T {static decode, identical in all branches} 250 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=M10 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 590 0 1 {name=l37 lab=dec1_px}
C {lab_pin.sym} 120 650 0 1 {name=l38 lab=e1}
C {lab_pin.sym} 80 620 0 0 {name=l39 lab=s0b}
C {lab_pin.sym} 120 620 0 1 {name=l40 lab=vdd}
T {static decode, identical in all branches} 250 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l41 lab=e1}
C {lab_pin.sym} 120 830 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 80 800 0 0 {name=l43 lab=sel[1]}
C {lab_pin.sym} 120 800 0 1 {name=l44 lab=vss}
T {static decode, identical in all branches} 250 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l45 lab=e1}
C {lab_pin.sym} 120 1010 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 80 980 0 0 {name=l47 lab=s0b}
C {lab_pin.sym} 120 980 0 1 {name=l48 lab=vss}
T {static decode, identical in all branches} 250 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1000 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -1030 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 640 -970 0 1 {name=l50 lab=dec2_px}
C {lab_pin.sym} 600 -1000 0 0 {name=l51 lab=s1b}
C {lab_pin.sym} 640 -1000 0 1 {name=l52 lab=vdd}
T {static decode, identical in all branches} 770 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -820 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -850 0 1 {name=l53 lab=dec2_px}
C {lab_pin.sym} 640 -790 0 1 {name=l54 lab=e2}
C {lab_pin.sym} 600 -820 0 0 {name=l55 lab=sel[0]}
C {lab_pin.sym} 640 -820 0 1 {name=l56 lab=vdd}
T {static decode, identical in all branches} 770 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -640 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -670 0 1 {name=l57 lab=e2}
C {lab_pin.sym} 640 -610 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 600 -640 0 0 {name=l59 lab=s1b}
C {lab_pin.sym} 640 -640 0 1 {name=l60 lab=vss}
T {static decode, identical in all branches} 770 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -460 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -490 0 1 {name=l61 lab=e2}
C {lab_pin.sym} 640 -430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 600 -460 0 0 {name=l63 lab=sel[0]}
C {lab_pin.sym} 640 -460 0 1 {name=l64 lab=vss}
T {static decode, identical in all branches} 770 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -280 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -310 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 640 -250 0 1 {name=l66 lab=e0b}
C {lab_pin.sym} 600 -280 0 0 {name=l67 lab=e0}
C {lab_pin.sym} 640 -280 0 1 {name=l68 lab=vdd}
T {static decode, identical in all branches} 770 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l69 lab=e0b}
C {lab_pin.sym} 640 -70 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 600 -100 0 0 {name=l71 lab=e0}
C {lab_pin.sym} 640 -100 0 1 {name=l72 lab=vss}
T {static decode, identical in all branches} 770 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 80 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 50 0 1 {name=l73 lab=mix}
C {lab_pin.sym} 640 110 0 1 {name=l74 lab=c0}
C {lab_pin.sym} 600 80 0 0 {name=l75 lab=e0}
C {lab_pin.sym} 640 80 0 1 {name=l76 lab=vss}
T {branch switch, equal in all three branches} 770 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 260 0 0 {name=M20 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l77 lab=c0}
C {lab_pin.sym} 640 290 0 1 {name=l78 lab=mix}
C {lab_pin.sym} 600 260 0 0 {name=l79 lab=e0b}
C {lab_pin.sym} 640 260 0 1 {name=l80 lab=vdd}
T {branch switch, equal in all three branches} 770 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 440 0 0 {name=M21 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 410 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 640 470 0 1 {name=l82 lab=e1b}
C {lab_pin.sym} 600 440 0 0 {name=l83 lab=e1}
C {lab_pin.sym} 640 440 0 1 {name=l84 lab=vdd}
T {static decode, identical in all branches} 770 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 620 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 590 0 1 {name=l85 lab=e1b}
C {lab_pin.sym} 640 650 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 600 620 0 0 {name=l87 lab=e1}
C {lab_pin.sym} 640 620 0 1 {name=l88 lab=vss}
T {static decode, identical in all branches} 770 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 800 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 770 0 1 {name=l89 lab=mix}
C {lab_pin.sym} 640 830 0 1 {name=l90 lab=c1}
C {lab_pin.sym} 600 800 0 0 {name=l91 lab=e1}
C {lab_pin.sym} 640 800 0 1 {name=l92 lab=vss}
T {branch switch, equal in all three branches} 770 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 980 0 0 {name=M24 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 950 0 1 {name=l93 lab=c1}
C {lab_pin.sym} 640 1010 0 1 {name=l94 lab=mix}
C {lab_pin.sym} 600 980 0 0 {name=l95 lab=e1b}
C {lab_pin.sym} 640 980 0 1 {name=l96 lab=vdd}
T {branch switch, equal in all three branches} 770 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -1000 0 0 {name=M25 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -1030 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1160 -970 0 1 {name=l98 lab=e2b}
C {lab_pin.sym} 1120 -1000 0 0 {name=l99 lab=e2}
C {lab_pin.sym} 1160 -1000 0 1 {name=l100 lab=vdd}
T {static decode, identical in all branches} 1290 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -820 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -850 0 1 {name=l101 lab=e2b}
C {lab_pin.sym} 1160 -790 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 1120 -820 0 0 {name=l103 lab=e2}
C {lab_pin.sym} 1160 -820 0 1 {name=l104 lab=vss}
T {static decode, identical in all branches} 1290 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -640 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -670 0 1 {name=l105 lab=mix}
C {lab_pin.sym} 1160 -610 0 1 {name=l106 lab=c2}
C {lab_pin.sym} 1120 -640 0 0 {name=l107 lab=e2}
C {lab_pin.sym} 1160 -640 0 1 {name=l108 lab=vss}
T {branch switch, equal in all three branches} 1290 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -460 0 0 {name=M28 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -490 0 1 {name=l109 lab=c2}
C {lab_pin.sym} 1160 -430 0 1 {name=l110 lab=mix}
C {lab_pin.sym} 1120 -460 0 0 {name=l111 lab=e2b}
C {lab_pin.sym} 1160 -460 0 1 {name=l112 lab=vdd}
T {branch switch, equal in all three branches} 1290 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -280 0 0 {name=M29 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -310 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1160 -250 0 1 {name=l114 lab=mixb}
C {lab_pin.sym} 1120 -280 0 0 {name=l115 lab=mix}
C {lab_pin.sym} 1160 -280 0 1 {name=l116 lab=vdd}
T {first buffer, light load on the shared node} 1290 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=M30 L=0.15 W=0.64 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -130 0 1 {name=l117 lab=mixb}
C {lab_pin.sym} 1160 -70 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 1120 -100 0 0 {name=l119 lab=mix}
C {lab_pin.sym} 1160 -100 0 1 {name=l120 lab=vss}
T {first buffer, light load on the shared node} 1290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 80 0 0 {name=M31 L=0.15 W=2.52 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 50 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1160 110 0 1 {name=l122 lab=out}
C {lab_pin.sym} 1120 80 0 0 {name=l123 lab=mixb}
C {lab_pin.sym} 1160 80 0 1 {name=l124 lab=vdd}
T {drives the first 2/3 cell and the wire} 1290 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 260 0 0 {name=M32 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 230 0 1 {name=l125 lab=out}
C {lab_pin.sym} 1160 290 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1120 260 0 0 {name=l127 lab=mixb}
C {lab_pin.sym} 1160 260 0 1 {name=l128 lab=vss}
T {drives the first 2/3 cell and the wire} 1290 250 0 0 0.2 0.2 {}
