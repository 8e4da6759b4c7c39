v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -580 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -560 0 0 {name=p3 lab=en}
C {ipin.sym} -100 -540 0 0 {name=p4 lab=up}
C {ipin.sym} -100 -520 0 0 {name=p5 lab=upb}
C {ipin.sym} -100 -500 0 0 {name=p6 lab=dn}
C {ipin.sym} -100 -480 0 0 {name=p7 lab=dnb}
C {ipin.sym} -100 -460 0 0 {name=p8 lab=icp[4:0]}
C {iopin.sym} -100 -440 0 0 {name=p9 lab=ib}
C {iopin.sym} -100 -420 0 0 {name=p10 lab=vctrl}
C {iopin.sym} -100 -400 0 0 {name=p11 lab=vc1}
C {ipin.sym} -100 -380 0 0 {name=p12 lab=preset}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 320 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 320 0 0 1 {name=l4 lab=vss}
T {10 uA in, four 2.5 uA units} 350 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=M2 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -190 0 1 {name=l5 lab=pref}
C {lab_pin.sym} 320 -130 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 280 -160 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 320 -160 0 1 {name=l8 lab=vss}
T {copy to the PMOS reference} 350 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=M3 L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -350 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -290 0 1 {name=l10 lab=pref}
C {lab_pin.sym} 280 -320 0 0 {name=l11 lab=pref}
C {lab_pin.sym} 320 -320 0 1 {name=l12 lab=vdd}
T {PMOS reference, four units} 350 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=M4 L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -510 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 320 -450 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 280 -480 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 320 -480 0 1 {name=l16 lab=vss}
T {gate decoupling} 350 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -640 0 0 {name=M5 L=10 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -670 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 320 -610 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 280 -640 0 0 {name=l19 lab=pref}
C {lab_pin.sym} 320 -640 0 1 {name=l20 lab=vdd}
T {gate decoupling} 350 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 580 30 0 1 {name=l22 lab=offb0}
C {lab_pin.sym} 540 0 0 0 {name=l23 lab=icp[0]}
C {lab_pin.sym} 580 0 0 1 {name=l24 lab=vdd}
T {bit and en} 610 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -160 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 580 -130 0 1 {name=l26 lab=offb0}
C {lab_pin.sym} 540 -160 0 0 {name=l27 lab=en}
C {lab_pin.sym} 580 -160 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 -320 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -350 0 1 {name=l29 lab=offb0}
C {lab_pin.sym} 580 -290 0 1 {name=l30 lab=nand0}
C {lab_pin.sym} 540 -320 0 0 {name=l31 lab=icp[0]}
C {lab_pin.sym} 580 -320 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -480 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -510 0 1 {name=l33 lab=nand0}
C {lab_pin.sym} 580 -450 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 540 -480 0 0 {name=l35 lab=en}
C {lab_pin.sym} 580 -480 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 -640 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -670 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 580 -610 0 1 {name=l38 lab=on0}
C {lab_pin.sym} 540 -640 0 0 {name=l39 lab=offb0}
C {lab_pin.sym} 580 -640 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 560 -800 0 0 {name=M11 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -830 0 1 {name=l41 lab=on0}
C {lab_pin.sym} 580 -770 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 540 -800 0 0 {name=l43 lab=offb0}
C {lab_pin.sym} 580 -800 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -960 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -990 0 1 {name=l45 lab=ng0}
C {lab_pin.sym} 580 -930 0 1 {name=l46 lab=ib}
C {lab_pin.sym} 540 -960 0 0 {name=l47 lab=on0}
C {lab_pin.sym} 580 -960 0 1 {name=l48 lab=vss}
T {gate switch, static, transmission gate} 610 -980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 -1120 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -1150 0 1 {name=l49 lab=ib}
C {lab_pin.sym} 580 -1090 0 1 {name=l50 lab=ng0}
C {lab_pin.sym} 540 -1120 0 0 {name=l51 lab=offb0}
C {lab_pin.sym} 580 -1120 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 -30 0 1 {name=l53 lab=ng0}
C {lab_pin.sym} 840 30 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 800 0 0 0 {name=l55 lab=offb0}
C {lab_pin.sym} 840 0 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 0 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 1 {name=l57 lab=pref}
C {lab_pin.sym} 1100 30 0 1 {name=l58 lab=pg0}
C {lab_pin.sym} 1060 0 0 0 {name=l59 lab=offb0}
C {lab_pin.sym} 1100 0 0 1 {name=l60 lab=vdd}
T {gate switch, both halves so a low pref passes cold} 1130 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -160 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -190 0 1 {name=l61 lab=pg0}
C {lab_pin.sym} 1100 -130 0 1 {name=l62 lab=pref}
C {lab_pin.sym} 1060 -160 0 0 {name=l63 lab=on0}
C {lab_pin.sym} 1100 -160 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -320 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -350 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1100 -290 0 1 {name=l66 lab=pg0}
C {lab_pin.sym} 1060 -320 0 0 {name=l67 lab=on0}
C {lab_pin.sym} 1100 -320 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -480 0 0 {name=M18 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -510 0 1 {name=l69 lab=nd}
C {lab_pin.sym} 1100 -450 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1060 -480 0 0 {name=l71 lab=ng0}
C {lab_pin.sym} 1100 -480 0 1 {name=l72 lab=vss}
T {dn bank, 2^k units} 1130 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 -640 0 0 {name=M19 L=2 W=8 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1100 -670 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1100 -610 0 1 {name=l74 lab=pu}
C {lab_pin.sym} 1060 -640 0 0 {name=l75 lab=pg0}
C {lab_pin.sym} 1100 -640 0 1 {name=l76 lab=vdd}
T {up bank, 2^k units} 1130 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1340 0 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -30 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1360 30 0 1 {name=l78 lab=offb1}
C {lab_pin.sym} 1320 0 0 0 {name=l79 lab=icp[1]}
C {lab_pin.sym} 1360 0 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -160 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -190 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1360 -130 0 1 {name=l82 lab=offb1}
C {lab_pin.sym} 1320 -160 0 0 {name=l83 lab=en}
C {lab_pin.sym} 1360 -160 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -320 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -350 0 1 {name=l85 lab=offb1}
C {lab_pin.sym} 1360 -290 0 1 {name=l86 lab=nand1}
C {lab_pin.sym} 1320 -320 0 0 {name=l87 lab=icp[1]}
C {lab_pin.sym} 1360 -320 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -480 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -510 0 1 {name=l89 lab=nand1}
C {lab_pin.sym} 1360 -450 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1320 -480 0 0 {name=l91 lab=en}
C {lab_pin.sym} 1360 -480 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -640 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -670 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 1360 -610 0 1 {name=l94 lab=on1}
C {lab_pin.sym} 1320 -640 0 0 {name=l95 lab=offb1}
C {lab_pin.sym} 1360 -640 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -800 0 0 {name=M25 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -830 0 1 {name=l97 lab=on1}
C {lab_pin.sym} 1360 -770 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 1320 -800 0 0 {name=l99 lab=offb1}
C {lab_pin.sym} 1360 -800 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -960 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -990 0 1 {name=l101 lab=ng1}
C {lab_pin.sym} 1360 -930 0 1 {name=l102 lab=ib}
C {lab_pin.sym} 1320 -960 0 0 {name=l103 lab=on1}
C {lab_pin.sym} 1360 -960 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -1120 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1360 -1150 0 1 {name=l105 lab=ib}
C {lab_pin.sym} 1360 -1090 0 1 {name=l106 lab=ng1}
C {lab_pin.sym} 1320 -1120 0 0 {name=l107 lab=offb1}
C {lab_pin.sym} 1360 -1120 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l109 lab=ng1}
C {lab_pin.sym} 1620 30 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l111 lab=offb1}
C {lab_pin.sym} 1620 0 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 0 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l113 lab=pref}
C {lab_pin.sym} 1880 30 0 1 {name=l114 lab=pg1}
C {lab_pin.sym} 1840 0 0 0 {name=l115 lab=offb1}
C {lab_pin.sym} 1880 0 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -160 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -190 0 1 {name=l117 lab=pg1}
C {lab_pin.sym} 1880 -130 0 1 {name=l118 lab=pref}
C {lab_pin.sym} 1840 -160 0 0 {name=l119 lab=on1}
C {lab_pin.sym} 1880 -160 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -320 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -350 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1880 -290 0 1 {name=l122 lab=pg1}
C {lab_pin.sym} 1840 -320 0 0 {name=l123 lab=on1}
C {lab_pin.sym} 1880 -320 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -480 0 0 {name=M32 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -510 0 1 {name=l125 lab=nd}
C {lab_pin.sym} 1880 -450 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 1840 -480 0 0 {name=l127 lab=ng1}
C {lab_pin.sym} 1880 -480 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -640 0 0 {name=M33 L=2 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 -670 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1880 -610 0 1 {name=l130 lab=pu}
C {lab_pin.sym} 1840 -640 0 0 {name=l131 lab=pg1}
C {lab_pin.sym} 1880 -640 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 2140 30 0 1 {name=l134 lab=offb2}
C {lab_pin.sym} 2100 0 0 0 {name=l135 lab=icp[2]}
C {lab_pin.sym} 2140 0 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -160 0 0 {name=M35 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -190 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 2140 -130 0 1 {name=l138 lab=offb2}
C {lab_pin.sym} 2100 -160 0 0 {name=l139 lab=en}
C {lab_pin.sym} 2140 -160 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -320 0 0 {name=M36 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -350 0 1 {name=l141 lab=offb2}
C {lab_pin.sym} 2140 -290 0 1 {name=l142 lab=nand2}
C {lab_pin.sym} 2100 -320 0 0 {name=l143 lab=icp[2]}
C {lab_pin.sym} 2140 -320 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -480 0 0 {name=M37 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -510 0 1 {name=l145 lab=nand2}
C {lab_pin.sym} 2140 -450 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 2100 -480 0 0 {name=l147 lab=en}
C {lab_pin.sym} 2140 -480 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -640 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -670 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 2140 -610 0 1 {name=l150 lab=on2}
C {lab_pin.sym} 2100 -640 0 0 {name=l151 lab=offb2}
C {lab_pin.sym} 2140 -640 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -800 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -830 0 1 {name=l153 lab=on2}
C {lab_pin.sym} 2140 -770 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2100 -800 0 0 {name=l155 lab=offb2}
C {lab_pin.sym} 2140 -800 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2120 -960 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -990 0 1 {name=l157 lab=ng2}
C {lab_pin.sym} 2140 -930 0 1 {name=l158 lab=ib}
C {lab_pin.sym} 2100 -960 0 0 {name=l159 lab=on2}
C {lab_pin.sym} 2140 -960 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2120 -1120 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -1150 0 1 {name=l161 lab=ib}
C {lab_pin.sym} 2140 -1090 0 1 {name=l162 lab=ng2}
C {lab_pin.sym} 2100 -1120 0 0 {name=l163 lab=offb2}
C {lab_pin.sym} 2140 -1120 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 0 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l165 lab=ng2}
C {lab_pin.sym} 2400 30 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 2360 0 0 0 {name=l167 lab=offb2}
C {lab_pin.sym} 2400 0 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l169 lab=pref}
C {lab_pin.sym} 2660 30 0 1 {name=l170 lab=pg2}
C {lab_pin.sym} 2620 0 0 0 {name=l171 lab=offb2}
C {lab_pin.sym} 2660 0 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -160 0 0 {name=M44 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -190 0 1 {name=l173 lab=pg2}
C {lab_pin.sym} 2660 -130 0 1 {name=l174 lab=pref}
C {lab_pin.sym} 2620 -160 0 0 {name=l175 lab=on2}
C {lab_pin.sym} 2660 -160 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -320 0 0 {name=M45 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -350 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 2660 -290 0 1 {name=l178 lab=pg2}
C {lab_pin.sym} 2620 -320 0 0 {name=l179 lab=on2}
C {lab_pin.sym} 2660 -320 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2640 -480 0 0 {name=M46 L=2 W=8 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -510 0 1 {name=l181 lab=nd}
C {lab_pin.sym} 2660 -450 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2620 -480 0 0 {name=l183 lab=ng2}
C {lab_pin.sym} 2660 -480 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2640 -640 0 0 {name=M47 L=2 W=32 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2660 -670 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 2660 -610 0 1 {name=l186 lab=pu}
C {lab_pin.sym} 2620 -640 0 0 {name=l187 lab=pg2}
C {lab_pin.sym} 2660 -640 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 0 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -30 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 2920 30 0 1 {name=l190 lab=offb3}
C {lab_pin.sym} 2880 0 0 0 {name=l191 lab=icp[3]}
C {lab_pin.sym} 2920 0 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -160 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -190 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 2920 -130 0 1 {name=l194 lab=offb3}
C {lab_pin.sym} 2880 -160 0 0 {name=l195 lab=en}
C {lab_pin.sym} 2920 -160 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -320 0 0 {name=M50 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -350 0 1 {name=l197 lab=offb3}
C {lab_pin.sym} 2920 -290 0 1 {name=l198 lab=nand3}
C {lab_pin.sym} 2880 -320 0 0 {name=l199 lab=icp[3]}
C {lab_pin.sym} 2920 -320 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -480 0 0 {name=M51 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -510 0 1 {name=l201 lab=nand3}
C {lab_pin.sym} 2920 -450 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 2880 -480 0 0 {name=l203 lab=en}
C {lab_pin.sym} 2920 -480 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -640 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -670 0 1 {name=l205 lab=vdd}
C {lab_pin.sym} 2920 -610 0 1 {name=l206 lab=on3}
C {lab_pin.sym} 2880 -640 0 0 {name=l207 lab=offb3}
C {lab_pin.sym} 2920 -640 0 1 {name=l208 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -800 0 0 {name=M53 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -830 0 1 {name=l209 lab=on3}
C {lab_pin.sym} 2920 -770 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2880 -800 0 0 {name=l211 lab=offb3}
C {lab_pin.sym} 2920 -800 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2900 -960 0 0 {name=M54 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -990 0 1 {name=l213 lab=ng3}
C {lab_pin.sym} 2920 -930 0 1 {name=l214 lab=ib}
C {lab_pin.sym} 2880 -960 0 0 {name=l215 lab=on3}
C {lab_pin.sym} 2920 -960 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -1120 0 0 {name=M55 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2920 -1150 0 1 {name=l217 lab=ib}
C {lab_pin.sym} 2920 -1090 0 1 {name=l218 lab=ng3}
C {lab_pin.sym} 2880 -1120 0 0 {name=l219 lab=offb3}
C {lab_pin.sym} 2920 -1120 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3160 0 0 0 {name=M56 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3180 -30 0 1 {name=l221 lab=ng3}
C {lab_pin.sym} 3180 30 0 1 {name=l222 lab=vss}
C {lab_pin.sym} 3140 0 0 0 {name=l223 lab=offb3}
C {lab_pin.sym} 3180 0 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3420 0 0 0 {name=M57 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -30 0 1 {name=l225 lab=pref}
C {lab_pin.sym} 3440 30 0 1 {name=l226 lab=pg3}
C {lab_pin.sym} 3400 0 0 0 {name=l227 lab=offb3}
C {lab_pin.sym} 3440 0 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -160 0 0 {name=M58 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -190 0 1 {name=l229 lab=pg3}
C {lab_pin.sym} 3440 -130 0 1 {name=l230 lab=pref}
C {lab_pin.sym} 3400 -160 0 0 {name=l231 lab=on3}
C {lab_pin.sym} 3440 -160 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -320 0 0 {name=M59 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -350 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 3440 -290 0 1 {name=l234 lab=pg3}
C {lab_pin.sym} 3400 -320 0 0 {name=l235 lab=on3}
C {lab_pin.sym} 3440 -320 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3420 -480 0 0 {name=M60 L=2 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -510 0 1 {name=l237 lab=nd}
C {lab_pin.sym} 3440 -450 0 1 {name=l238 lab=vss}
C {lab_pin.sym} 3400 -480 0 0 {name=l239 lab=ng3}
C {lab_pin.sym} 3440 -480 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3420 -640 0 0 {name=M61 L=2 W=64 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -670 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 3440 -610 0 1 {name=l242 lab=pu}
C {lab_pin.sym} 3400 -640 0 0 {name=l243 lab=pg3}
C {lab_pin.sym} 3440 -640 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3680 0 0 0 {name=M62 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -30 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 3700 30 0 1 {name=l246 lab=offb4}
C {lab_pin.sym} 3660 0 0 0 {name=l247 lab=icp[4]}
C {lab_pin.sym} 3700 0 0 1 {name=l248 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -160 0 0 {name=M63 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -190 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3700 -130 0 1 {name=l250 lab=offb4}
C {lab_pin.sym} 3660 -160 0 0 {name=l251 lab=en}
C {lab_pin.sym} 3700 -160 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -320 0 0 {name=M64 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -350 0 1 {name=l253 lab=offb4}
C {lab_pin.sym} 3700 -290 0 1 {name=l254 lab=nand4}
C {lab_pin.sym} 3660 -320 0 0 {name=l255 lab=icp[4]}
C {lab_pin.sym} 3700 -320 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -480 0 0 {name=M65 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -510 0 1 {name=l257 lab=nand4}
C {lab_pin.sym} 3700 -450 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 3660 -480 0 0 {name=l259 lab=en}
C {lab_pin.sym} 3700 -480 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -640 0 0 {name=M66 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -670 0 1 {name=l261 lab=vdd}
C {lab_pin.sym} 3700 -610 0 1 {name=l262 lab=on4}
C {lab_pin.sym} 3660 -640 0 0 {name=l263 lab=offb4}
C {lab_pin.sym} 3700 -640 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -800 0 0 {name=M67 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -830 0 1 {name=l265 lab=on4}
C {lab_pin.sym} 3700 -770 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 3660 -800 0 0 {name=l267 lab=offb4}
C {lab_pin.sym} 3700 -800 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3680 -960 0 0 {name=M68 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -990 0 1 {name=l269 lab=ng4}
C {lab_pin.sym} 3700 -930 0 1 {name=l270 lab=ib}
C {lab_pin.sym} 3660 -960 0 0 {name=l271 lab=on4}
C {lab_pin.sym} 3700 -960 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -1120 0 0 {name=M69 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3700 -1150 0 1 {name=l273 lab=ib}
C {lab_pin.sym} 3700 -1090 0 1 {name=l274 lab=ng4}
C {lab_pin.sym} 3660 -1120 0 0 {name=l275 lab=offb4}
C {lab_pin.sym} 3700 -1120 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3940 0 0 0 {name=M70 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3960 -30 0 1 {name=l277 lab=ng4}
C {lab_pin.sym} 3960 30 0 1 {name=l278 lab=vss}
C {lab_pin.sym} 3920 0 0 0 {name=l279 lab=offb4}
C {lab_pin.sym} 3960 0 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 0 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 1 {name=l281 lab=pref}
C {lab_pin.sym} 4220 30 0 1 {name=l282 lab=pg4}
C {lab_pin.sym} 4180 0 0 0 {name=l283 lab=offb4}
C {lab_pin.sym} 4220 0 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -160 0 0 {name=M72 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -190 0 1 {name=l285 lab=pg4}
C {lab_pin.sym} 4220 -130 0 1 {name=l286 lab=pref}
C {lab_pin.sym} 4180 -160 0 0 {name=l287 lab=on4}
C {lab_pin.sym} 4220 -160 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -320 0 0 {name=M73 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -350 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 4220 -290 0 1 {name=l290 lab=pg4}
C {lab_pin.sym} 4180 -320 0 0 {name=l291 lab=on4}
C {lab_pin.sym} 4220 -320 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -480 0 0 {name=M74 L=2 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -510 0 1 {name=l293 lab=nd}
C {lab_pin.sym} 4220 -450 0 1 {name=l294 lab=vss}
C {lab_pin.sym} 4180 -480 0 0 {name=l295 lab=ng4}
C {lab_pin.sym} 4220 -480 0 1 {name=l296 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4200 -640 0 0 {name=M75 L=2 W=128 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -670 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 4220 -610 0 1 {name=l298 lab=pu}
C {lab_pin.sym} 4180 -640 0 0 {name=l299 lab=pg4}
C {lab_pin.sym} 4220 -640 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 4460 0 0 0 {name=M76 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -30 0 1 {name=l301 lab=pu}
C {lab_pin.sym} 4480 30 0 1 {name=l302 lab=vctrl}
C {lab_pin.sym} 4440 0 0 0 {name=l303 lab=upb}
C {lab_pin.sym} 4480 0 0 1 {name=l304 lab=vdd}
T {steering, small for low injection} 4510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4460 -160 0 0 {name=M77 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -190 0 1 {name=l305 lab=pu}
C {lab_pin.sym} 4480 -130 0 1 {name=l306 lab=idle}
C {lab_pin.sym} 4440 -160 0 0 {name=l307 lab=up}
C {lab_pin.sym} 4480 -160 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4460 -320 0 0 {name=M78 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -350 0 1 {name=l309 lab=vctrl}
C {lab_pin.sym} 4480 -290 0 1 {name=l310 lab=nd}
C {lab_pin.sym} 4440 -320 0 0 {name=l311 lab=dn}
C {lab_pin.sym} 4480 -320 0 1 {name=l312 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4460 -480 0 0 {name=M79 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4480 -510 0 1 {name=l313 lab=idle}
C {lab_pin.sym} 4480 -450 0 1 {name=l314 lab=nd}
C {lab_pin.sym} 4440 -480 0 0 {name=l315 lab=dnb}
C {lab_pin.sym} 4480 -480 0 1 {name=l316 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4720 0 0 0 {name=M80 L=2 W=32 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 -30 0 1 {name=l317 lab=atail}
C {lab_pin.sym} 4740 30 0 1 {name=l318 lab=vss}
C {lab_pin.sym} 4700 0 0 0 {name=l319 lab=ib}
C {lab_pin.sym} 4740 0 0 1 {name=l320 lab=vss}
T {40 uA tail, slews idle after a long pulse} 4770 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4720 -160 0 0 {name=M81 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4740 -190 0 1 {name=l321 lab=ad}
C {lab_pin.sym} 4740 -130 0 1 {name=l322 lab=atail}
C {lab_pin.sym} 4700 -160 0 0 {name=l323 lab=vctrl}
C {lab_pin.sym} 4740 -160 0 1 {name=l324 lab=vss}
T {lvt pair, weak inversion} 4770 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4720 -320 0 0 {name=M82 L=1 W=20 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4740 -350 0 1 {name=l325 lab=idle}
C {lab_pin.sym} 4740 -290 0 1 {name=l326 lab=atail}
C {lab_pin.sym} 4700 -320 0 0 {name=l327 lab=idle}
C {lab_pin.sym} 4740 -320 0 1 {name=l328 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4720 -480 0 0 {name=M83 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4740 -510 0 1 {name=l329 lab=vdd}
C {lab_pin.sym} 4740 -450 0 1 {name=l330 lab=ad}
C {lab_pin.sym} 4700 -480 0 0 {name=l331 lab=ad}
C {lab_pin.sym} 4740 -480 0 1 {name=l332 lab=vdd}
T {lvt load keeps the pair out of triode at 1.2 V} 4770 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4720 -640 0 0 {name=M84 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4740 -670 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 4740 -610 0 1 {name=l334 lab=idle}
C {lab_pin.sym} 4700 -640 0 0 {name=l335 lab=ad}
C {lab_pin.sym} 4740 -640 0 1 {name=l336 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4720 -800 0 0 {name=M85 L=20 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4740 -830 0 1 {name=l337 lab=vss}
C {lab_pin.sym} 4740 -770 0 1 {name=l338 lab=vss}
C {lab_pin.sym} 4700 -800 0 0 {name=l339 lab=idle}
C {lab_pin.sym} 4740 -800 0 1 {name=l340 lab=vss}
T {holds idle through switch events} 4770 -820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4980 0 0 0 {name=M86 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 -30 0 1 {name=l341 lab=vdd}
C {lab_pin.sym} 5000 30 0 1 {name=l342 lab=presetb}
C {lab_pin.sym} 4960 0 0 0 {name=l343 lab=preset}
C {lab_pin.sym} 5000 0 0 1 {name=l344 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 4980 -160 0 0 {name=M87 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 -190 0 1 {name=l345 lab=presetb}
C {lab_pin.sym} 5000 -130 0 1 {name=l346 lab=vss}
C {lab_pin.sym} 4960 -160 0 0 {name=l347 lab=preset}
C {lab_pin.sym} 5000 -160 0 1 {name=l348 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4980 -320 0 0 {name=M88 L=0.15 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 -350 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 5000 -290 0 1 {name=l350 lab=vctrl_pt}
C {lab_pin.sym} 4960 -320 0 0 {name=l351 lab=presetb}
C {lab_pin.sym} 5000 -320 0 1 {name=l352 lab=vdd}
T {preset switch, Ron near the NMOS one so the level stays at VDD/2} 5030 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4980 -480 0 0 {name=R1
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4980 -510 0 1 {name=l353 lab=vctrl_pt}
C {lab_pin.sym} 4980 -450 0 1 {name=l354 lab=vctrl_t1}
C {lab_pin.sym} 4960 -480 0 0 {name=l355 lab=vss}
T {500 ohm unit, vc1 sees 250 ohm} 5010 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4980 -640 0 0 {name=R2
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4980 -670 0 1 {name=l356 lab=vctrl_t1}
C {lab_pin.sym} 4980 -610 0 1 {name=l357 lab=vctrl}
C {lab_pin.sym} 4960 -640 0 0 {name=l358 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4980 -800 0 0 {name=R3
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4980 -830 0 1 {name=l359 lab=vctrl}
C {lab_pin.sym} 4980 -770 0 1 {name=l360 lab=vctrl_b1}
C {lab_pin.sym} 4960 -800 0 0 {name=l361 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4980 -960 0 0 {name=R4
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 4980 -990 0 1 {name=l362 lab=vctrl_b1}
C {lab_pin.sym} 4980 -930 0 1 {name=l363 lab=vctrl_pb}
C {lab_pin.sym} 4960 -960 0 0 {name=l364 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 4980 -1120 0 0 {name=M89 L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5000 -1150 0 1 {name=l365 lab=vctrl_pb}
C {lab_pin.sym} 5000 -1090 0 1 {name=l366 lab=vss}
C {lab_pin.sym} 4960 -1120 0 0 {name=l367 lab=preset}
C {lab_pin.sym} 5000 -1120 0 1 {name=l368 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 5240 0 0 0 {name=M90 L=0.15 W=100 nf=10 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5260 -30 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 5260 30 0 1 {name=l370 lab=vc1_pt}
C {lab_pin.sym} 5220 0 0 0 {name=l371 lab=presetb}
C {lab_pin.sym} 5260 0 0 1 {name=l372 lab=vdd}
T {preset switch, Ron near the NMOS one so the level stays at VDD/2} 5290 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5240 -160 0 0 {name=R5
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5240 -190 0 1 {name=l373 lab=vc1_pt}
C {lab_pin.sym} 5240 -130 0 1 {name=l374 lab=vc1}
C {lab_pin.sym} 5220 -160 0 0 {name=l375 lab=vss}
T {500 ohm unit, vc1 sees 250 ohm} 5270 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 5240 -320 0 0 {name=R6
W=5.73
L=7.5
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 5240 -350 0 1 {name=l376 lab=vc1}
C {lab_pin.sym} 5240 -290 0 1 {name=l377 lab=vc1_pb}
C {lab_pin.sym} 5220 -320 0 0 {name=l378 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5240 -480 0 0 {name=M91 L=0.15 W=24 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5260 -510 0 1 {name=l379 lab=vc1_pb}
C {lab_pin.sym} 5260 -450 0 1 {name=l380 lab=vss}
C {lab_pin.sym} 5220 -480 0 0 {name=l381 lab=preset}
C {lab_pin.sym} 5260 -480 0 1 {name=l382 lab=vss}
