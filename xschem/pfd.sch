v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -560 0 0 {name=p3 lab=rst}
C {ipin.sym} -100 -540 0 0 {name=p4 lab=ref}
C {ipin.sym} -100 -520 0 0 {name=p5 lab=fb}
C {opin.sym} -100 -500 0 0 {name=p6 lab=up}
C {opin.sym} -100 -480 0 0 {name=p7 lab=upb}
C {opin.sym} -100 -460 0 0 {name=p8 lab=dn}
C {opin.sym} -100 -440 0 0 {name=p9 lab=dnb}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=pre_r}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=reset}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vdd}
T {arm node, precharged while the clock is low} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -160 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l5 lab=pre_r}
C {lab_pin.sym} 320 -130 0 1 {name=l6 lab=arm_r}
C {lab_pin.sym} 280 -160 0 0 {name=l7 lab=ref}
C {lab_pin.sym} 320 -160 0 1 {name=l8 lab=vdd}
T {as the device above} 350 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -320 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l9 lab=arm_r}
C {lab_pin.sym} 320 -290 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 280 -320 0 0 {name=l11 lab=reset}
C {lab_pin.sym} 320 -320 0 1 {name=l12 lab=vss}
T {reset discharges the arm node} 350 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -480 0 0 {name=M4 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 320 -450 0 1 {name=l14 lab=arm_r}
C {lab_pin.sym} 280 -480 0 0 {name=l15 lab=hold_r}
C {lab_pin.sym} 320 -480 0 1 {name=l16 lab=vdd}
T {weak keeper holds arm through a long up} 350 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=M5 L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -610 0 1 {name=l18 lab=hold_r}
C {lab_pin.sym} 280 -640 0 0 {name=l19 lab=arm_r}
C {lab_pin.sym} 320 -640 0 1 {name=l20 lab=vdd}
T {hold rises when the arm node is cleared} 350 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -800 0 0 {name=M6 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=l21 lab=hold_r}
C {lab_pin.sym} 320 -770 0 1 {name=l22 lab=hm_r}
C {lab_pin.sym} 280 -800 0 0 {name=l23 lab=ref}
C {lab_pin.sym} 320 -800 0 1 {name=l24 lab=vss}
T {fires on the rising clock while armed} 350 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -960 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -990 0 1 {name=l25 lab=hm_r}
C {lab_pin.sym} 320 -930 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 280 -960 0 0 {name=l27 lab=arm_r}
C {lab_pin.sym} 320 -960 0 1 {name=l28 lab=vss}
T {as the device above} 350 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1120 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -1150 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 -1090 0 1 {name=l30 lab=q_r}
C {lab_pin.sym} 280 -1120 0 0 {name=l31 lab=hold_r}
C {lab_pin.sym} 320 -1120 0 1 {name=l32 lab=vdd}
T {detector state} 350 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l33 lab=q_r}
C {lab_pin.sym} 580 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l35 lab=hold_r}
C {lab_pin.sym} 580 0 0 1 {name=l36 lab=vss}
T {logic, near minimum} 610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -190 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -130 0 1 {name=l38 lab=hold_r}
C {lab_pin.sym} 540 -160 0 0 {name=l39 lab=q_r}
C {lab_pin.sym} 580 -160 0 1 {name=l40 lab=vdd}
T {weak keeper, hold is otherwise dynamic} 610 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 -320 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -350 0 1 {name=l41 lab=hold_r}
C {lab_pin.sym} 580 -290 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 540 -320 0 0 {name=l43 lab=q_r}
C {lab_pin.sym} 580 -320 0 1 {name=l44 lab=vss}
T {matches its pair} 610 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 0 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 840 30 0 1 {name=l46 lab=qb1_r}
C {lab_pin.sym} 800 0 0 0 {name=l47 lab=q_r}
C {lab_pin.sym} 840 0 0 1 {name=l48 lab=vdd}
T {logic, near minimum} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -160 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -190 0 1 {name=l49 lab=qb1_r}
C {lab_pin.sym} 840 -130 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 800 -160 0 0 {name=l51 lab=q_r}
C {lab_pin.sym} 840 -160 0 1 {name=l52 lab=vss}
T {logic, near minimum} 870 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -320 0 0 {name=M14 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -350 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 840 -290 0 1 {name=l54 lab=up_i}
C {lab_pin.sym} 800 -320 0 0 {name=l55 lab=qb1_r}
C {lab_pin.sym} 840 -320 0 1 {name=l56 lab=vdd}
T {logic, near minimum} 870 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -480 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -510 0 1 {name=l57 lab=up_i}
C {lab_pin.sym} 840 -450 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 800 -480 0 0 {name=l59 lab=qb1_r}
C {lab_pin.sym} 840 -480 0 1 {name=l60 lab=vss}
T {logic, near minimum} 870 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -640 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -670 0 1 {name=l61 lab=hp_r}
C {lab_pin.sym} 840 -610 0 1 {name=l62 lab=hold_r}
C {lab_pin.sym} 800 -640 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 840 -640 0 1 {name=l64 lab=vss}
T {pass gate matched to one inverter} 870 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -800 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -830 0 1 {name=l65 lab=hold_r}
C {lab_pin.sym} 840 -770 0 1 {name=l66 lab=hp_r}
C {lab_pin.sym} 800 -800 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 840 -800 0 1 {name=l68 lab=vdd}
T {logic, near minimum} 870 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 -960 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -990 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 840 -930 0 1 {name=l70 lab=hb_r}
C {lab_pin.sym} 800 -960 0 0 {name=l71 lab=hp_r}
C {lab_pin.sym} 840 -960 0 1 {name=l72 lab=vdd}
T {as the device above} 870 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 -1120 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -1150 0 1 {name=l73 lab=hb_r}
C {lab_pin.sym} 840 -1090 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 800 -1120 0 0 {name=l75 lab=hp_r}
C {lab_pin.sym} 840 -1120 0 1 {name=l76 lab=vss}
T {logic, near minimum} 870 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M20 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1100 30 0 1 {name=l78 lab=upb_i}
C {lab_pin.sym} 1060 0 0 0 {name=l79 lab=hb_r}
C {lab_pin.sym} 1100 0 0 1 {name=l80 lab=vdd}
T {logic, near minimum} 1130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -160 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -190 0 1 {name=l81 lab=upb_i}
C {lab_pin.sym} 1100 -130 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1060 -160 0 0 {name=l83 lab=hb_r}
C {lab_pin.sym} 1100 -160 0 1 {name=l84 lab=vss}
T {logic, near minimum} 1130 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 1360 30 0 1 {name=l86 lab=up}
C {lab_pin.sym} 1320 0 0 0 {name=l87 lab=upb_i}
C {lab_pin.sym} 1360 0 0 1 {name=l88 lab=vdd}
T {fast fall, crossing low for the PMOS pair} 1390 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -160 0 0 {name=M23 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -190 0 1 {name=l89 lab=up}
C {lab_pin.sym} 1360 -130 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1320 -160 0 0 {name=l91 lab=upb_i}
C {lab_pin.sym} 1360 -160 0 1 {name=l92 lab=vss}
T {logic, near minimum} 1390 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -320 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -350 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1360 -290 0 1 {name=l94 lab=upb}
C {lab_pin.sym} 1320 -320 0 0 {name=l95 lab=up_i}
C {lab_pin.sym} 1360 -320 0 1 {name=l96 lab=vdd}
T {logic, near minimum} 1390 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -480 0 0 {name=M25 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -510 0 1 {name=l97 lab=upb}
C {lab_pin.sym} 1360 -450 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1320 -480 0 0 {name=l99 lab=up_i}
C {lab_pin.sym} 1360 -480 0 1 {name=l100 lab=vss}
T {logic, near minimum} 1390 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l102 lab=pre_f}
C {lab_pin.sym} 1580 0 0 0 {name=l103 lab=reset}
C {lab_pin.sym} 1620 0 0 1 {name=l104 lab=vdd}
T {arm node, precharged while the clock is low} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -160 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 1 {name=l105 lab=pre_f}
C {lab_pin.sym} 1620 -130 0 1 {name=l106 lab=arm_f}
C {lab_pin.sym} 1580 -160 0 0 {name=l107 lab=fb}
C {lab_pin.sym} 1620 -160 0 1 {name=l108 lab=vdd}
T {as the device above} 1650 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -350 0 1 {name=l109 lab=arm_f}
C {lab_pin.sym} 1620 -290 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1580 -320 0 0 {name=l111 lab=reset}
C {lab_pin.sym} 1620 -320 0 1 {name=l112 lab=vss}
T {reset discharges the arm node} 1650 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=M29 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1620 -450 0 1 {name=l114 lab=arm_f}
C {lab_pin.sym} 1580 -480 0 0 {name=l115 lab=hold_f}
C {lab_pin.sym} 1620 -480 0 1 {name=l116 lab=vdd}
T {weak keeper holds arm through a long up} 1650 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -640 0 0 {name=M30 L=0.15 W=3.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1620 -610 0 1 {name=l118 lab=hold_f}
C {lab_pin.sym} 1580 -640 0 0 {name=l119 lab=arm_f}
C {lab_pin.sym} 1620 -640 0 1 {name=l120 lab=vdd}
T {hold rises when the arm node is cleared} 1650 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -800 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l121 lab=hold_f}
C {lab_pin.sym} 1620 -770 0 1 {name=l122 lab=hm_f}
C {lab_pin.sym} 1580 -800 0 0 {name=l123 lab=fb}
C {lab_pin.sym} 1620 -800 0 1 {name=l124 lab=vss}
T {fires on the rising clock while armed} 1650 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -960 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -990 0 1 {name=l125 lab=hm_f}
C {lab_pin.sym} 1620 -930 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1580 -960 0 0 {name=l127 lab=arm_f}
C {lab_pin.sym} 1620 -960 0 1 {name=l128 lab=vss}
T {as the device above} 1650 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1120 0 0 {name=M33 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -1150 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1620 -1090 0 1 {name=l130 lab=q_f}
C {lab_pin.sym} 1580 -1120 0 0 {name=l131 lab=hold_f}
C {lab_pin.sym} 1620 -1120 0 1 {name=l132 lab=vdd}
T {detector state} 1650 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 0 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l133 lab=q_f}
C {lab_pin.sym} 1880 30 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 1840 0 0 0 {name=l135 lab=hold_f}
C {lab_pin.sym} 1880 0 0 1 {name=l136 lab=vss}
T {logic, near minimum} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -160 0 0 {name=M35 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -190 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1880 -130 0 1 {name=l138 lab=hold_f}
C {lab_pin.sym} 1840 -160 0 0 {name=l139 lab=q_f}
C {lab_pin.sym} 1880 -160 0 1 {name=l140 lab=vdd}
T {weak keeper, hold is otherwise dynamic} 1910 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -320 0 0 {name=M36 L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -350 0 1 {name=l141 lab=hold_f}
C {lab_pin.sym} 1880 -290 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 1840 -320 0 0 {name=l143 lab=q_f}
C {lab_pin.sym} 1880 -320 0 1 {name=l144 lab=vss}
T {matches its pair} 1910 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 2140 30 0 1 {name=l146 lab=qb1_f}
C {lab_pin.sym} 2100 0 0 0 {name=l147 lab=q_f}
C {lab_pin.sym} 2140 0 0 1 {name=l148 lab=vdd}
T {logic, near minimum} 2170 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -160 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -190 0 1 {name=l149 lab=qb1_f}
C {lab_pin.sym} 2140 -130 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2100 -160 0 0 {name=l151 lab=q_f}
C {lab_pin.sym} 2140 -160 0 1 {name=l152 lab=vss}
T {logic, near minimum} 2170 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -320 0 0 {name=M39 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -350 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 2140 -290 0 1 {name=l154 lab=dn_i}
C {lab_pin.sym} 2100 -320 0 0 {name=l155 lab=qb1_f}
C {lab_pin.sym} 2140 -320 0 1 {name=l156 lab=vdd}
T {logic, near minimum} 2170 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -480 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -510 0 1 {name=l157 lab=dn_i}
C {lab_pin.sym} 2140 -450 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 2100 -480 0 0 {name=l159 lab=qb1_f}
C {lab_pin.sym} 2140 -480 0 1 {name=l160 lab=vss}
T {logic, near minimum} 2170 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -640 0 0 {name=M41 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -670 0 1 {name=l161 lab=hp_f}
C {lab_pin.sym} 2140 -610 0 1 {name=l162 lab=hold_f}
C {lab_pin.sym} 2100 -640 0 0 {name=l163 lab=vdd}
C {lab_pin.sym} 2140 -640 0 1 {name=l164 lab=vss}
T {pass gate matched to one inverter} 2170 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -800 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -830 0 1 {name=l165 lab=hold_f}
C {lab_pin.sym} 2140 -770 0 1 {name=l166 lab=hp_f}
C {lab_pin.sym} 2100 -800 0 0 {name=l167 lab=vss}
C {lab_pin.sym} 2140 -800 0 1 {name=l168 lab=vdd}
T {logic, near minimum} 2170 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -960 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -990 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 2140 -930 0 1 {name=l170 lab=hb_f}
C {lab_pin.sym} 2100 -960 0 0 {name=l171 lab=hp_f}
C {lab_pin.sym} 2140 -960 0 1 {name=l172 lab=vdd}
T {as the device above} 2170 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -1120 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -1150 0 1 {name=l173 lab=hb_f}
C {lab_pin.sym} 2140 -1090 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 2100 -1120 0 0 {name=l175 lab=hp_f}
C {lab_pin.sym} 2140 -1120 0 1 {name=l176 lab=vss}
T {logic, near minimum} 2170 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2380 0 0 0 {name=M45 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2400 30 0 1 {name=l178 lab=dnb_i}
C {lab_pin.sym} 2360 0 0 0 {name=l179 lab=hb_f}
C {lab_pin.sym} 2400 0 0 1 {name=l180 lab=vdd}
T {logic, near minimum} 2430 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2380 -160 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -190 0 1 {name=l181 lab=dnb_i}
C {lab_pin.sym} 2400 -130 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2360 -160 0 0 {name=l183 lab=hb_f}
C {lab_pin.sym} 2400 -160 0 1 {name=l184 lab=vss}
T {logic, near minimum} 2430 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=M47 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2660 30 0 1 {name=l186 lab=dn}
C {lab_pin.sym} 2620 0 0 0 {name=l187 lab=dnb_i}
C {lab_pin.sym} 2660 0 0 1 {name=l188 lab=vdd}
T {fast rise, crossing high for the NMOS pair} 2690 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -160 0 0 {name=M48 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -190 0 1 {name=l189 lab=dn}
C {lab_pin.sym} 2660 -130 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 2620 -160 0 0 {name=l191 lab=dnb_i}
C {lab_pin.sym} 2660 -160 0 1 {name=l192 lab=vss}
T {logic, near minimum} 2690 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -320 0 0 {name=M49 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -350 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2660 -290 0 1 {name=l194 lab=dnb}
C {lab_pin.sym} 2620 -320 0 0 {name=l195 lab=dn_i}
C {lab_pin.sym} 2660 -320 0 1 {name=l196 lab=vdd}
T {logic, near minimum} 2690 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -480 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -510 0 1 {name=l197 lab=dnb}
C {lab_pin.sym} 2660 -450 0 1 {name=l198 lab=vss}
C {lab_pin.sym} 2620 -480 0 0 {name=l199 lab=dn_i}
C {lab_pin.sym} 2660 -480 0 1 {name=l200 lab=vss}
T {logic, near minimum} 2690 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M51 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 2920 30 0 1 {name=l202 lab=rs_m}
C {lab_pin.sym} 2880 0 0 0 {name=l203 lab=hold_r}
C {lab_pin.sym} 2920 0 0 1 {name=l204 lab=vdd}
T {series pull-up that sets the overlap, W centres it in 100 to 200 ps} 2950 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -160 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -190 0 1 {name=l205 lab=rs_m}
C {lab_pin.sym} 2920 -130 0 1 {name=l206 lab=reset}
C {lab_pin.sym} 2880 -160 0 0 {name=l207 lab=hold_f}
C {lab_pin.sym} 2920 -160 0 1 {name=l208 lab=vdd}
T {as the device above} 2950 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -320 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -350 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 2920 -290 0 1 {name=l210 lab=reset}
C {lab_pin.sym} 2880 -320 0 0 {name=l211 lab=rstb}
C {lab_pin.sym} 2920 -320 0 1 {name=l212 lab=vdd}
T {rst holds the detector cleared} 2950 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -480 0 0 {name=M54 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -510 0 1 {name=l213 lab=reset}
C {lab_pin.sym} 2920 -450 0 1 {name=l214 lab=rs_n}
C {lab_pin.sym} 2880 -480 0 0 {name=l215 lab=hold_r}
C {lab_pin.sym} 2920 -480 0 1 {name=l216 lab=vss}
T {logic, near minimum} 2950 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -640 0 0 {name=M55 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -670 0 1 {name=l217 lab=reset}
C {lab_pin.sym} 2920 -610 0 1 {name=l218 lab=rs_n}
C {lab_pin.sym} 2880 -640 0 0 {name=l219 lab=hold_f}
C {lab_pin.sym} 2920 -640 0 1 {name=l220 lab=vss}
T {as the device above} 2950 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -800 0 0 {name=M56 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -830 0 1 {name=l221 lab=rs_n}
C {lab_pin.sym} 2920 -770 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 2880 -800 0 0 {name=l223 lab=rstb}
C {lab_pin.sym} 2920 -800 0 1 {name=l224 lab=vss}
T {logic, near minimum} 2950 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -960 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -990 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2920 -930 0 1 {name=l226 lab=rstb}
C {lab_pin.sym} 2880 -960 0 0 {name=l227 lab=rst}
C {lab_pin.sym} 2920 -960 0 1 {name=l228 lab=vdd}
T {logic, near minimum} 2950 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -1120 0 0 {name=M58 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1150 0 1 {name=l229 lab=rstb}
C {lab_pin.sym} 2920 -1090 0 1 {name=l230 lab=vss}
C {lab_pin.sym} 2880 -1120 0 0 {name=l231 lab=rst}
C {lab_pin.sym} 2920 -1120 0 1 {name=l232 lab=vss}
T {logic, near minimum} 2950 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 0 0 0 {name=M59 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -30 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3180 30 0 1 {name=l234 lab=rs_m2}
C {lab_pin.sym} 3140 0 0 0 {name=l235 lab=hold_f}
C {lab_pin.sym} 3180 0 0 1 {name=l236 lab=vdd}
T {mirrored stack, so either input order meets the same pull-up} 3210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3160 -160 0 0 {name=M60 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -190 0 1 {name=l237 lab=rs_m2}
C {lab_pin.sym} 3180 -130 0 1 {name=l238 lab=reset}
C {lab_pin.sym} 3140 -160 0 0 {name=l239 lab=hold_r}
C {lab_pin.sym} 3180 -160 0 1 {name=l240 lab=vdd}
T {as the device above} 3210 -180 0 0 0.2 0.2 {}
