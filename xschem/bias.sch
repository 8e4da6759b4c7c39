v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -560 0 0 {name=p3 lab=en}
C {opin.sym} -100 -540 0 0 {name=p4 lab=ib_cp}
C {opin.sym} -100 -520 0 0 {name=p5 lab=ib_vco}
C {opin.sym} -100 -500 0 0 {name=p6 lab=ib_d2s0}
C {opin.sym} -100 -480 0 0 {name=p7 lab=ib_d2s1}
C {opin.sym} -100 -460 0 0 {name=p8 lab=ib_d2s2}
C {opin.sym} -100 -440 0 0 {name=p9 lab=ib_d2s3}
C {opin.sym} -100 -420 0 0 {name=p10 lab=ib_d2s4}
C {opin.sym} -100 -400 0 0 {name=p11 lab=ib_d2s5}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=dt1}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
T {divider unit, same as the bias resistor} 330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 -160 0 0 {name=R2
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -190 0 1 {name=l4 lab=dt1}
C {lab_pin.sym} 300 -130 0 1 {name=l5 lab=dt2}
C {lab_pin.sym} 280 -160 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -320 0 0 {name=R3
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -350 0 1 {name=l7 lab=dt2}
C {lab_pin.sym} 300 -290 0 1 {name=l8 lab=dt3}
C {lab_pin.sym} 280 -320 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -480 0 0 {name=R4
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -510 0 1 {name=l10 lab=dt3}
C {lab_pin.sym} 300 -450 0 1 {name=l11 lab=dt4}
C {lab_pin.sym} 280 -480 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -640 0 0 {name=R5
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -670 0 1 {name=l13 lab=dt4}
C {lab_pin.sym} 300 -610 0 1 {name=l14 lab=dt5}
C {lab_pin.sym} 280 -640 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -800 0 0 {name=R6
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -830 0 1 {name=l16 lab=dt5}
C {lab_pin.sym} 300 -770 0 1 {name=l17 lab=dt6}
C {lab_pin.sym} 280 -800 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -960 0 0 {name=R7
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -990 0 1 {name=l19 lab=dt6}
C {lab_pin.sym} 300 -930 0 1 {name=l20 lab=dt7}
C {lab_pin.sym} 280 -960 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -1120 0 0 {name=R8
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -1150 0 1 {name=l22 lab=dt7}
C {lab_pin.sym} 300 -1090 0 1 {name=l23 lab=dt8}
C {lab_pin.sym} 280 -1120 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 0 0 0 {name=R9
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -30 0 1 {name=l25 lab=dt8}
C {lab_pin.sym} 560 30 0 1 {name=l26 lab=dt9}
C {lab_pin.sym} 540 0 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -160 0 0 {name=R10
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -190 0 1 {name=l28 lab=dt9}
C {lab_pin.sym} 560 -130 0 1 {name=l29 lab=dt10}
C {lab_pin.sym} 540 -160 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -320 0 0 {name=R11
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -350 0 1 {name=l31 lab=dt10}
C {lab_pin.sym} 560 -290 0 1 {name=l32 lab=dt11}
C {lab_pin.sym} 540 -320 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -480 0 0 {name=R12
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -510 0 1 {name=l34 lab=dt11}
C {lab_pin.sym} 560 -450 0 1 {name=l35 lab=vref}
C {lab_pin.sym} 540 -480 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -640 0 0 {name=R13
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -670 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 560 -610 0 1 {name=l38 lab=db1}
C {lab_pin.sym} 540 -640 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -800 0 0 {name=R14
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -830 0 1 {name=l40 lab=db1}
C {lab_pin.sym} 560 -770 0 1 {name=l41 lab=db2}
C {lab_pin.sym} 540 -800 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -960 0 0 {name=R15
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -990 0 1 {name=l43 lab=db2}
C {lab_pin.sym} 560 -930 0 1 {name=l44 lab=db3}
C {lab_pin.sym} 540 -960 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -1120 0 0 {name=R16
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 560 -1150 0 1 {name=l46 lab=db3}
C {lab_pin.sym} 560 -1090 0 1 {name=l47 lab=dsw}
C {lab_pin.sym} 540 -1120 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l49 lab=dsw}
C {lab_pin.sym} 840 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l51 lab=en}
C {lab_pin.sym} 840 0 0 1 {name=l52 lab=vss}
T {divider off with en, Ron small against 45k} 870 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R17
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -30 0 1 {name=l53 lab=nr}
C {lab_pin.sym} 1080 30 0 1 {name=l54 lab=br1}
C {lab_pin.sym} 1060 0 0 0 {name=l55 lab=vss}
T {VDD/4 over four units sets 10 uA} 1110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 -160 0 0 {name=R18
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -190 0 1 {name=l56 lab=br1}
C {lab_pin.sym} 1080 -130 0 1 {name=l57 lab=br2}
C {lab_pin.sym} 1060 -160 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -320 0 0 {name=R19
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -350 0 1 {name=l59 lab=br2}
C {lab_pin.sym} 1080 -290 0 1 {name=l60 lab=br3}
C {lab_pin.sym} 1060 -320 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -480 0 0 {name=R20
W=1
L=34.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 1080 -510 0 1 {name=l62 lab=br3}
C {lab_pin.sym} 1080 -450 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1060 -480 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -640 0 0 {name=M2 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -670 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1100 -610 0 1 {name=l66 lab=nr}
C {lab_pin.sym} 1060 -640 0 0 {name=l67 lab=pbias}
C {lab_pin.sym} 1100 -640 0 1 {name=l68 lab=vdd}
T {master source, unit of every output} 1130 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=M3 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1360 30 0 1 {name=l70 lab=tail}
C {lab_pin.sym} 1320 0 0 0 {name=l71 lab=pbias}
C {lab_pin.sym} 1360 0 0 1 {name=l72 lab=vdd}
T {tail from pbias, self-biased} 1390 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -160 0 0 {name=M4 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -190 0 1 {name=l73 lab=tail}
C {lab_pin.sym} 1360 -130 0 1 {name=l74 lab=x1}
C {lab_pin.sym} 1320 -160 0 0 {name=l75 lab=nr}
C {lab_pin.sym} 1360 -160 0 1 {name=l76 lab=vdd}
T {pair, wide for low offset} 1390 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -320 0 0 {name=M5 L=1 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -350 0 1 {name=l77 lab=tail}
C {lab_pin.sym} 1360 -290 0 1 {name=l78 lab=pbias}
C {lab_pin.sym} 1320 -320 0 0 {name=l79 lab=vref}
C {lab_pin.sym} 1360 -320 0 1 {name=l80 lab=vdd}
T {as the device above} 1390 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -480 0 0 {name=M6 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -510 0 1 {name=l81 lab=x1}
C {lab_pin.sym} 1360 -450 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1320 -480 0 0 {name=l83 lab=x1}
C {lab_pin.sym} 1360 -480 0 1 {name=l84 lab=vss}
T {mirror load, long for matching} 1390 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -640 0 0 {name=M7 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -670 0 1 {name=l85 lab=pbias}
C {lab_pin.sym} 1360 -610 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 1320 -640 0 0 {name=l87 lab=x1}
C {lab_pin.sym} 1360 -640 0 1 {name=l88 lab=vss}
T {as the device above} 1390 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -800 0 0 {name=M8 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -830 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1360 -770 0 1 {name=l90 lab=vdd}
C {lab_pin.sym} 1320 -800 0 0 {name=l91 lab=pbias}
C {lab_pin.sym} 1360 -800 0 1 {name=l92 lab=vdd}
T {gate cap sets the dominant pole} 1390 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -960 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -990 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1360 -930 0 1 {name=l94 lab=pbias}
C {lab_pin.sym} 1320 -960 0 0 {name=l95 lab=en}
C {lab_pin.sym} 1360 -960 0 1 {name=l96 lab=vdd}
T {en low holds pbias at vdd} 1390 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M10 L=2 W=16 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 1620 30 0 1 {name=l98 lab=sense}
C {lab_pin.sym} 1580 0 0 0 {name=l99 lab=pbias}
C {lab_pin.sym} 1620 0 0 1 {name=l100 lab=vdd}
T {senses current in the loop} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -160 0 0 {name=M11 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -190 0 1 {name=l101 lab=sense}
C {lab_pin.sym} 1620 -130 0 1 {name=l102 lab=spd}
C {lab_pin.sym} 1580 -160 0 0 {name=l103 lab=vdd}
C {lab_pin.sym} 1620 -160 0 1 {name=l104 lab=vss}
T {weak pull-down, well under 10 uA} 1650 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -320 0 0 {name=M12 L=15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -350 0 1 {name=l105 lab=spd}
C {lab_pin.sym} 1620 -290 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 1580 -320 0 0 {name=l107 lab=vdd}
C {lab_pin.sym} 1620 -320 0 1 {name=l108 lab=vss}
T {as the device above} 1650 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -480 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -510 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 1620 -450 0 1 {name=l110 lab=kick}
C {lab_pin.sym} 1580 -480 0 0 {name=l111 lab=sense}
C {lab_pin.sym} 1620 -480 0 1 {name=l112 lab=vdd}
T {kick on while no current flows} 1650 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -670 0 1 {name=l113 lab=kick}
C {lab_pin.sym} 1620 -610 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1580 -640 0 0 {name=l115 lab=sense}
C {lab_pin.sym} 1620 -640 0 1 {name=l116 lab=vss}
T {logic, near minimum} 1650 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -800 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -830 0 1 {name=l117 lab=pbias}
C {lab_pin.sym} 1620 -770 0 1 {name=l118 lab=kn}
C {lab_pin.sym} 1580 -800 0 0 {name=l119 lab=kick}
C {lab_pin.sym} 1620 -800 0 1 {name=l120 lab=vss}
T {pulls pbias down to start} 1650 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -960 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -990 0 1 {name=l121 lab=kn}
C {lab_pin.sym} 1620 -930 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 1580 -960 0 0 {name=l123 lab=en}
C {lab_pin.sym} 1620 -960 0 1 {name=l124 lab=vss}
T {no kick while disabled} 1650 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 0 0 0 {name=M17 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 1880 30 0 1 {name=l126 lab=ib_cp}
C {lab_pin.sym} 1840 0 0 0 {name=l127 lab=pbias}
C {lab_pin.sym} 1880 0 0 1 {name=l128 lab=vdd}
T {10 uA output, unit size} 1910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -160 0 0 {name=M18 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -190 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1880 -130 0 1 {name=l130 lab=ib_vco}
C {lab_pin.sym} 1840 -160 0 0 {name=l131 lab=pbias}
C {lab_pin.sym} 1880 -160 0 1 {name=l132 lab=vdd}
T {as the device above} 1910 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -320 0 0 {name=M19 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -350 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 1880 -290 0 1 {name=l134 lab=ib_d2s0}
C {lab_pin.sym} 1840 -320 0 0 {name=l135 lab=pbias}
C {lab_pin.sym} 1880 -320 0 1 {name=l136 lab=vdd}
T {as the device above} 1910 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -480 0 0 {name=M20 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -510 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 1880 -450 0 1 {name=l138 lab=ib_d2s1}
C {lab_pin.sym} 1840 -480 0 0 {name=l139 lab=pbias}
C {lab_pin.sym} 1880 -480 0 1 {name=l140 lab=vdd}
T {as the device above} 1910 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -640 0 0 {name=M21 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -670 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1880 -610 0 1 {name=l142 lab=ib_d2s2}
C {lab_pin.sym} 1840 -640 0 0 {name=l143 lab=pbias}
C {lab_pin.sym} 1880 -640 0 1 {name=l144 lab=vdd}
T {as the device above} 1910 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -800 0 0 {name=M22 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -830 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1880 -770 0 1 {name=l146 lab=ib_d2s3}
C {lab_pin.sym} 1840 -800 0 0 {name=l147 lab=pbias}
C {lab_pin.sym} 1880 -800 0 1 {name=l148 lab=vdd}
T {as the device above} 1910 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -960 0 0 {name=M23 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -990 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1880 -930 0 1 {name=l150 lab=ib_d2s4}
C {lab_pin.sym} 1840 -960 0 0 {name=l151 lab=pbias}
C {lab_pin.sym} 1880 -960 0 1 {name=l152 lab=vdd}
T {as the device above} 1910 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -1120 0 0 {name=M24 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -1150 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1880 -1090 0 1 {name=l154 lab=ib_d2s5}
C {lab_pin.sym} 1840 -1120 0 0 {name=l155 lab=pbias}
C {lab_pin.sym} 1880 -1120 0 1 {name=l156 lab=vdd}
T {as the device above} 1910 -1140 0 0 0.2 0.2 {}
