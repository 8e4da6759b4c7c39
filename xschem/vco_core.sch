v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MT0 L=2 W=18 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {tail, L=2 for flicker, 4x the vbn diode} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MA0 L=0.3 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=s0p}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=s2p}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=tail0}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {input pair, twice minimum L} 480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MB0 L=0.3 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=s0n}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=s2n}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=tail0}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {input pair, twice minimum L} 900 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 0 0 0 {name=MDP0 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=s0p}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=s0p}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vdd}
T {symmetric load diode, lvt for the 0.55 V swing} 1320 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 0 0 0 {name=MBP0 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1660 0 0 0 {name=l18 lab=vbp}
C {lab_pin.sym} 1700 30 0 1 {name=l19 lab=s0p}
C {lab_pin.sym} 1700 0 0 1 {name=l20 lab=vdd}
T {symmetric load on vbp, equal to its diode} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 0 0 0 {name=MDN0 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2080 0 0 0 {name=l22 lab=s0n}
C {lab_pin.sym} 2120 30 0 1 {name=l23 lab=s0n}
C {lab_pin.sym} 2120 0 0 1 {name=l24 lab=vdd}
T {symmetric load diode, lvt for the 0.55 V swing} 2160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=MBN0 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 260 0 0 {name=l26 lab=vbp}
C {lab_pin.sym} 20 290 0 1 {name=l27 lab=s0n}
C {lab_pin.sym} 20 260 0 1 {name=l28 lab=vdd}
T {symmetric load on vbp, equal to its diode} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MT1 L=2 W=18 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l29 lab=tail1}
C {lab_pin.sym} -20 520 0 0 {name=l30 lab=vbn}
C {lab_pin.sym} 20 550 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l32 lab=vss}
T {tail, L=2 for flicker, 4x the vbn diode} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MA1 L=0.3 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l33 lab=s1p}
C {lab_pin.sym} 400 520 0 0 {name=l34 lab=s0p}
C {lab_pin.sym} 440 550 0 1 {name=l35 lab=tail1}
C {lab_pin.sym} 440 520 0 1 {name=l36 lab=vss}
T {input pair, twice minimum L} 480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 520 0 0 {name=MB1 L=0.3 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l37 lab=s1n}
C {lab_pin.sym} 820 520 0 0 {name=l38 lab=s0n}
C {lab_pin.sym} 860 550 0 1 {name=l39 lab=tail1}
C {lab_pin.sym} 860 520 0 1 {name=l40 lab=vss}
T {input pair, twice minimum L} 900 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 520 0 0 {name=MDP1 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 1240 520 0 0 {name=l42 lab=s1p}
C {lab_pin.sym} 1280 550 0 1 {name=l43 lab=s1p}
C {lab_pin.sym} 1280 520 0 1 {name=l44 lab=vdd}
T {symmetric load diode, lvt for the 0.55 V swing} 1320 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 520 0 0 {name=MBP1 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1660 520 0 0 {name=l46 lab=vbp}
C {lab_pin.sym} 1700 550 0 1 {name=l47 lab=s1p}
C {lab_pin.sym} 1700 520 0 1 {name=l48 lab=vdd}
T {symmetric load on vbp, equal to its diode} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=MDN1 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2080 520 0 0 {name=l50 lab=s1n}
C {lab_pin.sym} 2120 550 0 1 {name=l51 lab=s1n}
C {lab_pin.sym} 2120 520 0 1 {name=l52 lab=vdd}
T {symmetric load diode, lvt for the 0.55 V swing} 2160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MBN1 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l54 lab=vbp}
C {lab_pin.sym} 20 810 0 1 {name=l55 lab=s1n}
C {lab_pin.sym} 20 780 0 1 {name=l56 lab=vdd}
T {symmetric load on vbp, equal to its diode} 60 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MT2 L=2 W=18 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l57 lab=tail2}
C {lab_pin.sym} -20 1040 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 20 1070 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 20 1040 0 1 {name=l60 lab=vss}
T {tail, L=2 for flicker, 4x the vbn diode} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1040 0 0 {name=MA2 L=0.3 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l61 lab=s2p}
C {lab_pin.sym} 400 1040 0 0 {name=l62 lab=s1p}
C {lab_pin.sym} 440 1070 0 1 {name=l63 lab=tail2}
C {lab_pin.sym} 440 1040 0 1 {name=l64 lab=vss}
T {input pair, twice minimum L} 480 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1040 0 0 {name=MB2 L=0.3 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1010 0 1 {name=l65 lab=s2n}
C {lab_pin.sym} 820 1040 0 0 {name=l66 lab=s1n}
C {lab_pin.sym} 860 1070 0 1 {name=l67 lab=tail2}
C {lab_pin.sym} 860 1040 0 1 {name=l68 lab=vss}
T {input pair, twice minimum L} 900 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1040 0 0 {name=MDP2 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1240 1040 0 0 {name=l70 lab=s2p}
C {lab_pin.sym} 1280 1070 0 1 {name=l71 lab=s2p}
C {lab_pin.sym} 1280 1040 0 1 {name=l72 lab=vdd}
T {symmetric load diode, lvt for the 0.55 V swing} 1320 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 1040 0 0 {name=MBP2 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1660 1040 0 0 {name=l74 lab=vbp}
C {lab_pin.sym} 1700 1070 0 1 {name=l75 lab=s2p}
C {lab_pin.sym} 1700 1040 0 1 {name=l76 lab=vdd}
T {symmetric load on vbp, equal to its diode} 1740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 1040 0 0 {name=MDN2 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 2080 1040 0 0 {name=l78 lab=s2n}
C {lab_pin.sym} 2120 1070 0 1 {name=l79 lab=s2n}
C {lab_pin.sym} 2120 1040 0 1 {name=l80 lab=vdd}
T {symmetric load diode, lvt for the 0.55 V swing} 2160 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1300 0 0 {name=MBN2 L=0.35 W=9 nf=3 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=vbp}
C {lab_pin.sym} 20 1330 0 1 {name=l83 lab=s2n}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
T {symmetric load on vbp, equal to its diode} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MF0P L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l85 lab=vss}
C {lab_pin.sym} -20 1560 0 0 {name=l86 lab=s0p}
C {lab_pin.sym} 20 1590 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l88 lab=vss}
T {fixed MOS cap, sets band 0 at the slow corner} 60 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1560 0 0 {name=C0P0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 1530 0 1 {name=l89 lab=s0p}
C {lab_pin.sym} 420 1590 0 1 {name=l90 lab=cs0p_0}
T {bank MIM, 1 units, top plate on the stage node} 480 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1560 0 0 {name=MS0P0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l91 lab=cs0p_0}
C {lab_pin.sym} 820 1560 0 0 {name=l92 lab=band[0]}
C {lab_pin.sym} 860 1590 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 860 1560 0 1 {name=l94 lab=vss}
T {bank switch, 1 units by mult, since nf of this width hits a bad model bin} 900 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1560 0 0 {name=C0P1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 1260 1530 0 1 {name=l95 lab=s0p}
C {lab_pin.sym} 1260 1590 0 1 {name=l96 lab=cs0p_1}
T {bank MIM, 2 units, top plate on the stage node} 1320 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1560 0 0 {name=MS0P1 L=0.15 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 1 {name=l97 lab=cs0p_1}
C {lab_pin.sym} 1660 1560 0 0 {name=l98 lab=band[1]}
C {lab_pin.sym} 1700 1590 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1700 1560 0 1 {name=l100 lab=vss}
T {bank switch, 2 units by mult, since nf of this width hits a bad model bin} 1740 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 1560 0 0 {name=C0P2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 1530 0 1 {name=l101 lab=s0p}
C {lab_pin.sym} 2100 1590 0 1 {name=l102 lab=cs0p_2}
T {bank MIM, 4 units, top plate on the stage node} 2160 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MS0P2 L=0.15 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1790 0 1 {name=l103 lab=cs0p_2}
C {lab_pin.sym} -20 1820 0 0 {name=l104 lab=band[2]}
C {lab_pin.sym} 20 1850 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 20 1820 0 1 {name=l106 lab=vss}
T {bank switch, 4 units by mult, since nf of this width hits a bad model bin} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1820 0 0 {name=C0P3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 420 1790 0 1 {name=l107 lab=s0p}
C {lab_pin.sym} 420 1850 0 1 {name=l108 lab=cs0p_3}
T {bank MIM, 8 units, top plate on the stage node} 480 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MS0P3 L=0.15 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l109 lab=cs0p_3}
C {lab_pin.sym} 820 1820 0 0 {name=l110 lab=band[3]}
C {lab_pin.sym} 860 1850 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 860 1820 0 1 {name=l112 lab=vss}
T {bank switch, 8 units by mult, since nf of this width hits a bad model bin} 900 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MF0N L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l113 lab=vss}
C {lab_pin.sym} -20 2080 0 0 {name=l114 lab=s0n}
C {lab_pin.sym} 20 2110 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l116 lab=vss}
T {fixed MOS cap, sets band 0 at the slow corner} 60 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2080 0 0 {name=C0N0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2050 0 1 {name=l117 lab=s0n}
C {lab_pin.sym} 420 2110 0 1 {name=l118 lab=cs0n_0}
T {bank MIM, 1 units, top plate on the stage node} 480 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=MS0N0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l119 lab=cs0n_0}
C {lab_pin.sym} 820 2080 0 0 {name=l120 lab=band[0]}
C {lab_pin.sym} 860 2110 0 1 {name=l121 lab=vss}
C {lab_pin.sym} 860 2080 0 1 {name=l122 lab=vss}
T {bank switch, 1 units by mult, since nf of this width hits a bad model bin} 900 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2080 0 0 {name=C0N1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 1260 2050 0 1 {name=l123 lab=s0n}
C {lab_pin.sym} 1260 2110 0 1 {name=l124 lab=cs0n_1}
T {bank MIM, 2 units, top plate on the stage node} 1320 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2080 0 0 {name=MS0N1 L=0.15 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l125 lab=cs0n_1}
C {lab_pin.sym} 1660 2080 0 0 {name=l126 lab=band[1]}
C {lab_pin.sym} 1700 2110 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1700 2080 0 1 {name=l128 lab=vss}
T {bank switch, 2 units by mult, since nf of this width hits a bad model bin} 1740 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2080 0 0 {name=C0N2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 2050 0 1 {name=l129 lab=s0n}
C {lab_pin.sym} 2100 2110 0 1 {name=l130 lab=cs0n_2}
T {bank MIM, 4 units, top plate on the stage node} 2160 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MS0N2 L=0.15 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l131 lab=cs0n_2}
C {lab_pin.sym} -20 2340 0 0 {name=l132 lab=band[2]}
C {lab_pin.sym} 20 2370 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l134 lab=vss}
T {bank switch, 4 units by mult, since nf of this width hits a bad model bin} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2340 0 0 {name=C0N3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 420 2310 0 1 {name=l135 lab=s0n}
C {lab_pin.sym} 420 2370 0 1 {name=l136 lab=cs0n_3}
T {bank MIM, 8 units, top plate on the stage node} 480 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2340 0 0 {name=MS0N3 L=0.15 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2310 0 1 {name=l137 lab=cs0n_3}
C {lab_pin.sym} 820 2340 0 0 {name=l138 lab=band[3]}
C {lab_pin.sym} 860 2370 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 860 2340 0 1 {name=l140 lab=vss}
T {bank switch, 8 units by mult, since nf of this width hits a bad model bin} 900 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2600 0 0 {name=MF1P L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2570 0 1 {name=l141 lab=vss}
C {lab_pin.sym} -20 2600 0 0 {name=l142 lab=s1p}
C {lab_pin.sym} 20 2630 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 2600 0 1 {name=l144 lab=vss}
T {fixed MOS cap, sets band 0 at the slow corner} 60 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2600 0 0 {name=C1P0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 2570 0 1 {name=l145 lab=s1p}
C {lab_pin.sym} 420 2630 0 1 {name=l146 lab=cs1p_0}
T {bank MIM, 1 units, top plate on the stage node} 480 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2600 0 0 {name=MS1P0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2570 0 1 {name=l147 lab=cs1p_0}
C {lab_pin.sym} 820 2600 0 0 {name=l148 lab=band[0]}
C {lab_pin.sym} 860 2630 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 860 2600 0 1 {name=l150 lab=vss}
T {bank switch, 1 units by mult, since nf of this width hits a bad model bin} 900 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 2600 0 0 {name=C1P1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 1260 2570 0 1 {name=l151 lab=s1p}
C {lab_pin.sym} 1260 2630 0 1 {name=l152 lab=cs1p_1}
T {bank MIM, 2 units, top plate on the stage node} 1320 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2600 0 0 {name=MS1P1 L=0.15 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 2570 0 1 {name=l153 lab=cs1p_1}
C {lab_pin.sym} 1660 2600 0 0 {name=l154 lab=band[1]}
C {lab_pin.sym} 1700 2630 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1700 2600 0 1 {name=l156 lab=vss}
T {bank switch, 2 units by mult, since nf of this width hits a bad model bin} 1740 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 2600 0 0 {name=C1P2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 2570 0 1 {name=l157 lab=s1p}
C {lab_pin.sym} 2100 2630 0 1 {name=l158 lab=cs1p_2}
T {bank MIM, 4 units, top plate on the stage node} 2160 2540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2860 0 0 {name=MS1P2 L=0.15 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l159 lab=cs1p_2}
C {lab_pin.sym} -20 2860 0 0 {name=l160 lab=band[2]}
C {lab_pin.sym} 20 2890 0 1 {name=l161 lab=vss}
C {lab_pin.sym} 20 2860 0 1 {name=l162 lab=vss}
T {bank switch, 4 units by mult, since nf of this width hits a bad model bin} 60 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 2860 0 0 {name=C1P3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 420 2830 0 1 {name=l163 lab=s1p}
C {lab_pin.sym} 420 2890 0 1 {name=l164 lab=cs1p_3}
T {bank MIM, 8 units, top plate on the stage node} 480 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2860 0 0 {name=MS1P3 L=0.15 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2830 0 1 {name=l165 lab=cs1p_3}
C {lab_pin.sym} 820 2860 0 0 {name=l166 lab=band[3]}
C {lab_pin.sym} 860 2890 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 860 2860 0 1 {name=l168 lab=vss}
T {bank switch, 8 units by mult, since nf of this width hits a bad model bin} 900 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3120 0 0 {name=MF1N L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3090 0 1 {name=l169 lab=vss}
C {lab_pin.sym} -20 3120 0 0 {name=l170 lab=s1n}
C {lab_pin.sym} 20 3150 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 20 3120 0 1 {name=l172 lab=vss}
T {fixed MOS cap, sets band 0 at the slow corner} 60 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3120 0 0 {name=C1N0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3090 0 1 {name=l173 lab=s1n}
C {lab_pin.sym} 420 3150 0 1 {name=l174 lab=cs1n_0}
T {bank MIM, 1 units, top plate on the stage node} 480 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3120 0 0 {name=MS1N0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3090 0 1 {name=l175 lab=cs1n_0}
C {lab_pin.sym} 820 3120 0 0 {name=l176 lab=band[0]}
C {lab_pin.sym} 860 3150 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 860 3120 0 1 {name=l178 lab=vss}
T {bank switch, 1 units by mult, since nf of this width hits a bad model bin} 900 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3120 0 0 {name=C1N1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 1260 3090 0 1 {name=l179 lab=s1n}
C {lab_pin.sym} 1260 3150 0 1 {name=l180 lab=cs1n_1}
T {bank MIM, 2 units, top plate on the stage node} 1320 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3120 0 0 {name=MS1N1 L=0.15 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3090 0 1 {name=l181 lab=cs1n_1}
C {lab_pin.sym} 1660 3120 0 0 {name=l182 lab=band[1]}
C {lab_pin.sym} 1700 3150 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 1700 3120 0 1 {name=l184 lab=vss}
T {bank switch, 2 units by mult, since nf of this width hits a bad model bin} 1740 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3120 0 0 {name=C1N2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 3090 0 1 {name=l185 lab=s1n}
C {lab_pin.sym} 2100 3150 0 1 {name=l186 lab=cs1n_2}
T {bank MIM, 4 units, top plate on the stage node} 2160 3060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3380 0 0 {name=MS1N2 L=0.15 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3350 0 1 {name=l187 lab=cs1n_2}
C {lab_pin.sym} -20 3380 0 0 {name=l188 lab=band[2]}
C {lab_pin.sym} 20 3410 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 20 3380 0 1 {name=l190 lab=vss}
T {bank switch, 4 units by mult, since nf of this width hits a bad model bin} 60 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3380 0 0 {name=C1N3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 420 3350 0 1 {name=l191 lab=s1n}
C {lab_pin.sym} 420 3410 0 1 {name=l192 lab=cs1n_3}
T {bank MIM, 8 units, top plate on the stage node} 480 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3380 0 0 {name=MS1N3 L=0.15 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3350 0 1 {name=l193 lab=cs1n_3}
C {lab_pin.sym} 820 3380 0 0 {name=l194 lab=band[3]}
C {lab_pin.sym} 860 3410 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 860 3380 0 1 {name=l196 lab=vss}
T {bank switch, 8 units by mult, since nf of this width hits a bad model bin} 900 3320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3640 0 0 {name=MF2P L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3610 0 1 {name=l197 lab=vss}
C {lab_pin.sym} -20 3640 0 0 {name=l198 lab=s2p}
C {lab_pin.sym} 20 3670 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 20 3640 0 1 {name=l200 lab=vss}
T {fixed MOS cap, sets band 0 at the slow corner} 60 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3640 0 0 {name=C2P0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 3610 0 1 {name=l201 lab=s2p}
C {lab_pin.sym} 420 3670 0 1 {name=l202 lab=cs2p_0}
T {bank MIM, 1 units, top plate on the stage node} 480 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3640 0 0 {name=MS2P0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3610 0 1 {name=l203 lab=cs2p_0}
C {lab_pin.sym} 820 3640 0 0 {name=l204 lab=band[0]}
C {lab_pin.sym} 860 3670 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 860 3640 0 1 {name=l206 lab=vss}
T {bank switch, 1 units by mult, since nf of this width hits a bad model bin} 900 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 3640 0 0 {name=C2P1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 1260 3610 0 1 {name=l207 lab=s2p}
C {lab_pin.sym} 1260 3670 0 1 {name=l208 lab=cs2p_1}
T {bank MIM, 2 units, top plate on the stage node} 1320 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3640 0 0 {name=MS2P1 L=0.15 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 3610 0 1 {name=l209 lab=cs2p_1}
C {lab_pin.sym} 1660 3640 0 0 {name=l210 lab=band[1]}
C {lab_pin.sym} 1700 3670 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 1700 3640 0 1 {name=l212 lab=vss}
T {bank switch, 2 units by mult, since nf of this width hits a bad model bin} 1740 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 3640 0 0 {name=C2P2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 3610 0 1 {name=l213 lab=s2p}
C {lab_pin.sym} 2100 3670 0 1 {name=l214 lab=cs2p_2}
T {bank MIM, 4 units, top plate on the stage node} 2160 3580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3900 0 0 {name=MS2P2 L=0.15 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3870 0 1 {name=l215 lab=cs2p_2}
C {lab_pin.sym} -20 3900 0 0 {name=l216 lab=band[2]}
C {lab_pin.sym} 20 3930 0 1 {name=l217 lab=vss}
C {lab_pin.sym} 20 3900 0 1 {name=l218 lab=vss}
T {bank switch, 4 units by mult, since nf of this width hits a bad model bin} 60 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 3900 0 0 {name=C2P3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 420 3870 0 1 {name=l219 lab=s2p}
C {lab_pin.sym} 420 3930 0 1 {name=l220 lab=cs2p_3}
T {bank MIM, 8 units, top plate on the stage node} 480 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 3900 0 0 {name=MS2P3 L=0.15 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3870 0 1 {name=l221 lab=cs2p_3}
C {lab_pin.sym} 820 3900 0 0 {name=l222 lab=band[3]}
C {lab_pin.sym} 860 3930 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 860 3900 0 1 {name=l224 lab=vss}
T {bank switch, 8 units by mult, since nf of this width hits a bad model bin} 900 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4160 0 0 {name=MF2N L=0.5 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4130 0 1 {name=l225 lab=vss}
C {lab_pin.sym} -20 4160 0 0 {name=l226 lab=s2n}
C {lab_pin.sym} 20 4190 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 20 4160 0 1 {name=l228 lab=vss}
T {fixed MOS cap, sets band 0 at the slow corner} 60 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 4160 0 0 {name=C2N0 model=cap_mim_m3_1 W=1.9 L=1.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 420 4130 0 1 {name=l229 lab=s2n}
C {lab_pin.sym} 420 4190 0 1 {name=l230 lab=cs2n_0}
T {bank MIM, 1 units, top plate on the stage node} 480 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4160 0 0 {name=MS2N0 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4130 0 1 {name=l231 lab=cs2n_0}
C {lab_pin.sym} 820 4160 0 0 {name=l232 lab=band[0]}
C {lab_pin.sym} 860 4190 0 1 {name=l233 lab=vss}
C {lab_pin.sym} 860 4160 0 1 {name=l234 lab=vss}
T {bank switch, 1 units by mult, since nf of this width hits a bad model bin} 900 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 4160 0 0 {name=C2N1 model=cap_mim_m3_1 W=1.9 L=1.9 MF=2 spiceprefix=X}
C {lab_pin.sym} 1260 4130 0 1 {name=l235 lab=s2n}
C {lab_pin.sym} 1260 4190 0 1 {name=l236 lab=cs2n_1}
T {bank MIM, 2 units, top plate on the stage node} 1320 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 4160 0 0 {name=MS2N1 L=0.15 W=0.84 nf=1 mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 4130 0 1 {name=l237 lab=cs2n_1}
C {lab_pin.sym} 1660 4160 0 0 {name=l238 lab=band[1]}
C {lab_pin.sym} 1700 4190 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 1700 4160 0 1 {name=l240 lab=vss}
T {bank switch, 2 units by mult, since nf of this width hits a bad model bin} 1740 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 4160 0 0 {name=C2N2 model=cap_mim_m3_1 W=1.9 L=1.9 MF=4 spiceprefix=X}
C {lab_pin.sym} 2100 4130 0 1 {name=l241 lab=s2n}
C {lab_pin.sym} 2100 4190 0 1 {name=l242 lab=cs2n_2}
T {bank MIM, 4 units, top plate on the stage node} 2160 4100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4420 0 0 {name=MS2N2 L=0.15 W=0.84 nf=1 mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4390 0 1 {name=l243 lab=cs2n_2}
C {lab_pin.sym} -20 4420 0 0 {name=l244 lab=band[2]}
C {lab_pin.sym} 20 4450 0 1 {name=l245 lab=vss}
C {lab_pin.sym} 20 4420 0 1 {name=l246 lab=vss}
T {bank switch, 4 units by mult, since nf of this width hits a bad model bin} 60 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 4420 0 0 {name=C2N3 model=cap_mim_m3_1 W=1.9 L=1.9 MF=8 spiceprefix=X}
C {lab_pin.sym} 420 4390 0 1 {name=l247 lab=s2n}
C {lab_pin.sym} 420 4450 0 1 {name=l248 lab=cs2n_3}
T {bank MIM, 8 units, top plate on the stage node} 480 4360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 4420 0 0 {name=MS2N3 L=0.15 W=0.84 nf=1 mult=8
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4390 0 1 {name=l249 lab=cs2n_3}
C {lab_pin.sym} 820 4420 0 0 {name=l250 lab=band[3]}
C {lab_pin.sym} 860 4450 0 1 {name=l251 lab=vss}
C {lab_pin.sym} 860 4420 0 1 {name=l252 lab=vss}
T {bank switch, 8 units by mult, since nf of this width hits a bad model bin} 900 4360 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=vbn}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=vbp}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=band[3:0]}
C {opin.sym} -300 -100 0 0 {name=p6 lab=s0p}
C {opin.sym} -300 -80 0 0 {name=p7 lab=s0n}
C {opin.sym} -300 -60 0 0 {name=p8 lab=s1p}
C {opin.sym} -300 -40 0 0 {name=p9 lab=s1n}
C {opin.sym} -300 -20 0 0 {name=p10 lab=s2p}
C {opin.sym} -300 0 0 0 {name=p11 lab=s2n}
