v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MEP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {enable inverter} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=MEN L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {enable inverter} 480 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MIB L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=ib}
C {lab_pin.sym} -20 260 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 20 290 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 260 0 1 {name=l12 lab=vss}
T {ib diode, L=2} 60 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 260 0 0 {name=MBM L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 230 0 1 {name=l13 lab=bm}
C {lab_pin.sym} 400 260 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 440 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 440 260 0 1 {name=l16 lab=vss}
T {band current 2x ib, L=2} 480 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 260 0 0 {name=MBS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 230 0 1 {name=l17 lab=pbd}
C {lab_pin.sym} 820 260 0 0 {name=l18 lab=en}
C {lab_pin.sym} 860 290 0 1 {name=l19 lab=bm}
C {lab_pin.sym} 860 260 0 1 {name=l20 lab=vss}
T {enable switch in the mirror drain} 900 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 260 0 0 {name=MBP L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1240 260 0 0 {name=l22 lab=pbd}
C {lab_pin.sym} 1280 290 0 1 {name=l23 lab=pbd}
C {lab_pin.sym} 1280 260 0 1 {name=l24 lab=vdd}
T {band PMOS diode, L=2} 1320 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 260 0 0 {name=MBO L=2 W=7.4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1660 260 0 0 {name=l26 lab=pbd}
C {lab_pin.sym} 1700 290 0 1 {name=l27 lab=vbn}
C {lab_pin.sym} 1700 260 0 1 {name=l28 lab=vdd}
T {band current into vbn, 1.85x ib, scaled with R_v} 1740 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 260 0 0 {name=MBU L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 2080 260 0 0 {name=l30 lab=en}
C {lab_pin.sym} 2120 290 0 1 {name=l31 lab=pbd}
C {lab_pin.sym} 2120 260 0 1 {name=l32 lab=vdd}
T {holds the band mirror off} 2160 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MTN L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l33 lab=tn}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=ib}
C {lab_pin.sym} 20 550 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vss}
T {tail 5 uA, L=2} 60 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 520 0 0 {name=MTNS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 490 0 1 {name=l37 lab=sn}
C {lab_pin.sym} 400 520 0 0 {name=l38 lab=en}
C {lab_pin.sym} 440 550 0 1 {name=l39 lab=tn}
C {lab_pin.sym} 440 520 0 1 {name=l40 lab=vss}
T {enable switch} 480 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 520 0 0 {name=MN1 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 490 0 1 {name=l41 lab=na}
C {lab_pin.sym} 820 520 0 0 {name=l42 lab=vr}
C {lab_pin.sym} 860 550 0 1 {name=l43 lab=sn}
C {lab_pin.sym} 860 520 0 1 {name=l44 lab=vss}
T {lvt pair, top of W} 900 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 520 0 0 {name=MN2 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 490 0 1 {name=l45 lab=og}
C {lab_pin.sym} 1240 520 0 0 {name=l46 lab=vctrl}
C {lab_pin.sym} 1280 550 0 1 {name=l47 lab=sn}
C {lab_pin.sym} 1280 520 0 1 {name=l48 lab=vss}
T {lvt pair, top of W} 1320 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 520 0 0 {name=MNL1 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 490 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1660 520 0 0 {name=l50 lab=na}
C {lab_pin.sym} 1700 550 0 1 {name=l51 lab=na}
C {lab_pin.sym} 1700 520 0 1 {name=l52 lab=vdd}
T {mirror load, L=2} 1740 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=MNL2 L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 490 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2080 520 0 0 {name=l54 lab=na}
C {lab_pin.sym} 2120 550 0 1 {name=l55 lab=og}
C {lab_pin.sym} 2120 520 0 1 {name=l56 lab=vdd}
T {mirror load, L=2} 2160 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 780 0 0 {name=MTP L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 750 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 780 0 0 {name=l58 lab=pbd}
C {lab_pin.sym} 20 810 0 1 {name=l59 lab=sp}
C {lab_pin.sym} 20 780 0 1 {name=l60 lab=vdd}
T {tail 5 uA from the band diode, L=2} 60 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 780 0 0 {name=MP1 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 750 0 1 {name=l61 lab=sp}
C {lab_pin.sym} 400 780 0 0 {name=l62 lab=vr}
C {lab_pin.sym} 440 810 0 1 {name=l63 lab=pa}
C {lab_pin.sym} 440 780 0 1 {name=l64 lab=vdd}
T {lvt pair, bottom of W} 480 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 780 0 0 {name=MP2 L=2 W=10 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 750 0 1 {name=l65 lab=sp}
C {lab_pin.sym} 820 780 0 0 {name=l66 lab=vctrl}
C {lab_pin.sym} 860 810 0 1 {name=l67 lab=og}
C {lab_pin.sym} 860 780 0 1 {name=l68 lab=vdd}
T {lvt pair, bottom of W} 900 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MPL1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l69 lab=pa}
C {lab_pin.sym} 1240 780 0 0 {name=l70 lab=pa}
C {lab_pin.sym} 1280 810 0 1 {name=l71 lab=ms}
C {lab_pin.sym} 1280 780 0 1 {name=l72 lab=vss}
T {mirror load, L=2} 1320 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 780 0 0 {name=MPL2 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 750 0 1 {name=l73 lab=og}
C {lab_pin.sym} 1660 780 0 0 {name=l74 lab=pa}
C {lab_pin.sym} 1700 810 0 1 {name=l75 lab=ms}
C {lab_pin.sym} 1700 780 0 1 {name=l76 lab=vss}
T {mirror load, L=2} 1740 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 780 0 0 {name=MPLS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 750 0 1 {name=l77 lab=ms}
C {lab_pin.sym} 2080 780 0 0 {name=l78 lab=en}
C {lab_pin.sym} 2120 810 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 780 0 1 {name=l80 lab=vss}
T {opens the mirror, since og held high feeds the pair backwards} 2160 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1040 0 0 {name=MV L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1010 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} -20 1040 0 0 {name=l82 lab=og}
C {lab_pin.sym} 20 1070 0 1 {name=l83 lab=vr}
C {lab_pin.sym} 20 1040 0 1 {name=l84 lab=vdd}
T {forces vctrl across R_v, L=2, narrow so it still turns off when fast and hot} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 1040 0 0 {name=MV2 L=2 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 440 1010 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=l86 lab=og}
C {lab_pin.sym} 440 1070 0 1 {name=l87 lab=vbn}
C {lab_pin.sym} 440 1040 0 1 {name=l88 lab=vdd}
T {copy of vctrl/R_v into vbn, 2x} 480 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1040 0 0 {name=RV W=0.35 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 840 1010 0 1 {name=l89 lab=vr}
C {lab_pin.sym} 840 1070 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 820 1040 0 0 {name=l91 lab=vss}
T {R_v, sets the gain, longer with the smaller swing} 900 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1040 0 0 {name=MCC L=10 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1240 1040 0 0 {name=l93 lab=og}
C {lab_pin.sym} 1280 1070 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 1280 1040 0 1 {name=l95 lab=vss}
T {compensation} 1320 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1040 0 0 {name=MOU L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 1660 1040 0 0 {name=l97 lab=en}
C {lab_pin.sym} 1700 1070 0 1 {name=l98 lab=og}
C {lab_pin.sym} 1700 1040 0 1 {name=l99 lab=vdd}
T {holds the V-to-I off} 1740 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MND L=2 W=4.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l100 lab=vbn}
C {lab_pin.sym} -20 1300 0 0 {name=l101 lab=vbn}
C {lab_pin.sym} 20 1330 0 1 {name=l102 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l103 lab=vss}
T {vbn diode, L=2, a quarter of a tail} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1300 0 0 {name=MNO L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1270 0 1 {name=l104 lab=vbn}
C {lab_pin.sym} 400 1300 0 0 {name=l105 lab=enb}
C {lab_pin.sym} 440 1330 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 440 1300 0 1 {name=l107 lab=vss}
T {holds the tails off} 480 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MRT L=2 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l108 lab=rt}
C {lab_pin.sym} -20 1560 0 0 {name=l109 lab=vbn}
C {lab_pin.sym} 20 1590 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 20 1560 0 1 {name=l111 lab=vss}
T {replica tail, 1/6 of a stage} 60 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1560 0 0 {name=MRI L=0.3 W=2.6667 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 1530 0 1 {name=l112 lab=rep}
C {lab_pin.sym} 400 1560 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 440 1590 0 1 {name=l114 lab=rt}
C {lab_pin.sym} 440 1560 0 1 {name=l115 lab=vss}
T {replica input, fully on} 480 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 1560 0 0 {name=MRD L=0.35 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 1530 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 820 1560 0 0 {name=l117 lab=rep}
C {lab_pin.sym} 860 1590 0 1 {name=l118 lab=rep}
C {lab_pin.sym} 860 1560 0 1 {name=l119 lab=vdd}
T {replica load diode} 900 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1260 1560 0 0 {name=MRB L=0.35 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} 1240 1560 0 0 {name=l121 lab=vbp}
C {lab_pin.sym} 1280 1590 0 1 {name=l122 lab=rep}
C {lab_pin.sym} 1280 1560 0 1 {name=l123 lab=vdd}
T {replica load on vbp} 1320 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1820 0 0 {name=RT W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1790 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 0 1850 0 1 {name=l125 lab=vref}
C {lab_pin.sym} -20 1820 0 0 {name=l126 lab=vss}
T {swing reference, top, 0.27 VDD so the load diode keeps under 55 % of the tail when fast and hot} 60 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 1820 0 0 {name=RB W=0.35 L=216 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 1790 0 1 {name=l127 lab=vref}
C {lab_pin.sym} 420 1850 0 1 {name=l128 lab=rsw}
C {lab_pin.sym} 400 1820 0 0 {name=l129 lab=vss}
T {swing reference, bottom} 480 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1820 0 0 {name=MRS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1790 0 1 {name=l130 lab=rsw}
C {lab_pin.sym} 820 1820 0 0 {name=l131 lab=en}
C {lab_pin.sym} 860 1850 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 860 1820 0 1 {name=l133 lab=vss}
T {enable switch} 900 1760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2080 0 0 {name=MAT L=2 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l134 lab=at}
C {lab_pin.sym} -20 2080 0 0 {name=l135 lab=ib}
C {lab_pin.sym} 20 2110 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=l137 lab=vss}
T {tail 10 uA, L=2} 60 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2080 0 0 {name=MATS L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l138 lab=as}
C {lab_pin.sym} 400 2080 0 0 {name=l139 lab=en}
C {lab_pin.sym} 440 2110 0 1 {name=l140 lab=at}
C {lab_pin.sym} 440 2080 0 1 {name=l141 lab=vss}
T {enable switch} 480 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2080 0 0 {name=MA1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l142 lab=aa}
C {lab_pin.sym} 820 2080 0 0 {name=l143 lab=rep}
C {lab_pin.sym} 860 2110 0 1 {name=l144 lab=as}
C {lab_pin.sym} 860 2080 0 1 {name=l145 lab=vss}
T {swing amplifier pair} 900 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2080 0 0 {name=MA2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 1 {name=l146 lab=vbp}
C {lab_pin.sym} 1240 2080 0 0 {name=l147 lab=vref}
C {lab_pin.sym} 1280 2110 0 1 {name=l148 lab=as}
C {lab_pin.sym} 1280 2080 0 1 {name=l149 lab=vss}
T {swing amplifier pair} 1320 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 2080 0 0 {name=MAL1 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 1 {name=l150 lab=vdd}
C {lab_pin.sym} 1660 2080 0 0 {name=l151 lab=aa}
C {lab_pin.sym} 1700 2110 0 1 {name=l152 lab=aa}
C {lab_pin.sym} 1700 2080 0 1 {name=l153 lab=vdd}
T {mirror load} 1740 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 2080 0 0 {name=MAL2 L=1 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 1 {name=l154 lab=vdd}
C {lab_pin.sym} 2080 2080 0 0 {name=l155 lab=aa}
C {lab_pin.sym} 2120 2110 0 1 {name=l156 lab=vbp}
C {lab_pin.sym} 2120 2080 0 1 {name=l157 lab=vdd}
T {mirror load} 2160 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2340 0 0 {name=MCP L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2310 0 1 {name=l158 lab=vss}
C {lab_pin.sym} -20 2340 0 0 {name=l159 lab=vbp}
C {lab_pin.sym} 20 2370 0 1 {name=l160 lab=vss}
C {lab_pin.sym} 20 2340 0 1 {name=l161 lab=vss}
T {vbp hold and dominant pole} 60 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2340 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 440 2310 0 1 {name=l162 lab=vdd}
C {lab_pin.sym} 400 2340 0 0 {name=l163 lab=en}
C {lab_pin.sym} 440 2370 0 1 {name=l164 lab=vbp}
C {lab_pin.sym} 440 2340 0 1 {name=l165 lab=vdd}
T {holds the loads off} 480 2280 0 0 0.2 0.2 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=en}
C {ipin.sym} -300 -140 0 0 {name=p4 lab=vctrl}
C {ipin.sym} -300 -120 0 0 {name=p5 lab=ib}
C {opin.sym} -300 -100 0 0 {name=p6 lab=vbn}
C {opin.sym} -300 -80 0 0 {name=p7 lab=vbp}
