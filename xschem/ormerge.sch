v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -980 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -960 0 0 {name=p3 lab=a}
C {ipin.sym} -300 -940 0 0 {name=p4 lab=b}
C {ipin.sym} -300 -920 0 0 {name=p5 lab=c}
C {opin.sym} -300 -900 0 0 {name=p6 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1000 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -1030 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 120 -970 0 1 {name=l2 lab=s0_1}
C {lab_pin.sym} 80 -1000 0 0 {name=l3 lab=a}
C {lab_pin.sym} 120 -1000 0 1 {name=l4 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 250 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -820 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -850 0 1 {name=l5 lab=s0_1}
C {lab_pin.sym} 120 -790 0 1 {name=l6 lab=s0_2}
C {lab_pin.sym} 80 -820 0 0 {name=l7 lab=b}
C {lab_pin.sym} 120 -820 0 1 {name=l8 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 250 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -640 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -670 0 1 {name=l9 lab=s0_2}
C {lab_pin.sym} 120 -610 0 1 {name=l10 lab=sum_b}
C {lab_pin.sym} 80 -640 0 0 {name=l11 lab=c}
C {lab_pin.sym} 120 -640 0 1 {name=l12 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 250 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -460 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -490 0 1 {name=l13 lab=sum_b}
C {lab_pin.sym} 120 -430 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 80 -460 0 0 {name=l15 lab=a}
C {lab_pin.sym} 120 -460 0 1 {name=l16 lab=vss}
T {one per input per slice, the used edge} 250 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -280 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -310 0 1 {name=l17 lab=sum_b}
C {lab_pin.sym} 120 -250 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 80 -280 0 0 {name=l19 lab=b}
C {lab_pin.sym} 120 -280 0 1 {name=l20 lab=vss}
T {one per input per slice, the used edge} 250 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -130 0 1 {name=l21 lab=sum_b}
C {lab_pin.sym} 120 -70 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 80 -100 0 0 {name=l23 lab=c}
C {lab_pin.sym} 120 -100 0 1 {name=l24 lab=vss}
T {one per input per slice, the used edge} 250 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 80 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 50 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 120 110 0 1 {name=l26 lab=s1_1}
C {lab_pin.sym} 80 80 0 0 {name=l27 lab=b}
C {lab_pin.sym} 120 80 0 1 {name=l28 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 250 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l29 lab=s1_1}
C {lab_pin.sym} 120 290 0 1 {name=l30 lab=s1_2}
C {lab_pin.sym} 80 260 0 0 {name=l31 lab=c}
C {lab_pin.sym} 120 260 0 1 {name=l32 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 250 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 440 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 410 0 1 {name=l33 lab=s1_2}
C {lab_pin.sym} 120 470 0 1 {name=l34 lab=sum_b}
C {lab_pin.sym} 80 440 0 0 {name=l35 lab=a}
C {lab_pin.sym} 120 440 0 1 {name=l36 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 250 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 590 0 1 {name=l37 lab=sum_b}
C {lab_pin.sym} 120 650 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 80 620 0 0 {name=l39 lab=b}
C {lab_pin.sym} 120 620 0 1 {name=l40 lab=vss}
T {one per input per slice, the used edge} 250 610 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 800 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 770 0 1 {name=l41 lab=sum_b}
C {lab_pin.sym} 120 830 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 80 800 0 0 {name=l43 lab=c}
C {lab_pin.sym} 120 800 0 1 {name=l44 lab=vss}
T {one per input per slice, the used edge} 250 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 950 0 1 {name=l45 lab=sum_b}
C {lab_pin.sym} 120 1010 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 80 980 0 0 {name=l47 lab=a}
C {lab_pin.sym} 120 980 0 1 {name=l48 lab=vss}
T {one per input per slice, the used edge} 250 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -1000 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -1030 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 640 -970 0 1 {name=l50 lab=s2_1}
C {lab_pin.sym} 600 -1000 0 0 {name=l51 lab=c}
C {lab_pin.sym} 640 -1000 0 1 {name=l52 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 770 -1010 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -820 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -850 0 1 {name=l53 lab=s2_1}
C {lab_pin.sym} 640 -790 0 1 {name=l54 lab=s2_2}
C {lab_pin.sym} 600 -820 0 0 {name=l55 lab=a}
C {lab_pin.sym} 640 -820 0 1 {name=l56 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 770 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 -640 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -670 0 1 {name=l57 lab=s2_2}
C {lab_pin.sym} 640 -610 0 1 {name=l58 lab=sum_b}
C {lab_pin.sym} 600 -640 0 0 {name=l59 lab=b}
C {lab_pin.sym} 640 -640 0 1 {name=l60 lab=vdd}
T {stack order rotated per slice, slow edge is unused} 770 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -460 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -490 0 1 {name=l61 lab=sum_b}
C {lab_pin.sym} 640 -430 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 600 -460 0 0 {name=l63 lab=c}
C {lab_pin.sym} 640 -460 0 1 {name=l64 lab=vss}
T {one per input per slice, the used edge} 770 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -280 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -310 0 1 {name=l65 lab=sum_b}
C {lab_pin.sym} 640 -250 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 600 -280 0 0 {name=l67 lab=a}
C {lab_pin.sym} 640 -280 0 1 {name=l68 lab=vss}
T {one per input per slice, the used edge} 770 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 -130 0 1 {name=l69 lab=sum_b}
C {lab_pin.sym} 640 -70 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 600 -100 0 0 {name=l71 lab=b}
C {lab_pin.sym} 640 -100 0 1 {name=l72 lab=vss}
T {one per input per slice, the used edge} 770 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 80 0 0 {name=M19 L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 50 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 640 110 0 1 {name=l74 lab=out}
C {lab_pin.sym} 600 80 0 0 {name=l75 lab=sum_b}
C {lab_pin.sym} 640 80 0 1 {name=l76 lab=vdd}
T {drives the detector input and wire} 770 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 260 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l77 lab=out}
C {lab_pin.sym} 640 290 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 600 260 0 0 {name=l79 lab=sum_b}
C {lab_pin.sym} 640 260 0 1 {name=l80 lab=vss}
T {drives the detector input and wire} 770 250 0 0 0.2 0.2 {}
