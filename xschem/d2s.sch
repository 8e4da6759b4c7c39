v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling, 10x the inverter gate} 330 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {self-bias, corner well below 533 MHz} 650 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -600 0 0 {name=R1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
T {area for matching} 1000 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -600 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L = 0.3 matches far better than 0.15} 1320 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -600 0 0 {name=M3 L=0.3 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same load on amp_p as on amp_n} 360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same load on amp_p as on amp_n} 680 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to C1} 970 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 -400 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {equal to R1} 1290 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 -400 0 0 {name=R2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
T {equal to M2} 360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal to M3} 680 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -200 0 0 {name=M7 L=0.3 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to M4} 1000 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -200 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal to M5} 1320 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -200 0 0 {name=M9 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge under 80 ps into 20 fF at ss} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {edge under 80 ps into 20 fF at ss} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate load equal to M10 on mid_p} 1000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate load equal to M11 on mid_p} 1320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {terminates ib, the cell is self-biased} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 300 -570 0 1 {name=l2 lab=gate_p}
C {lab_pin.sym} 620 -630 0 1 {name=l3 lab=amp_p}
C {lab_pin.sym} 620 -570 0 1 {name=l4 lab=gate_p}
C {lab_pin.sym} 600 -600 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 960 -630 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 960 -570 0 1 {name=l7 lab=amp_p}
C {lab_pin.sym} 920 -600 0 0 {name=l8 lab=gate_p}
C {lab_pin.sym} 960 -600 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 1280 -630 0 1 {name=l10 lab=amp_p}
C {lab_pin.sym} 1280 -570 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1240 -600 0 0 {name=l12 lab=gate_p}
C {lab_pin.sym} 1280 -600 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 320 -430 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l15 lab=mid_p}
C {lab_pin.sym} 280 -400 0 0 {name=l16 lab=amp_p}
C {lab_pin.sym} 320 -400 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 640 -430 0 1 {name=l18 lab=mid_p}
C {lab_pin.sym} 640 -370 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l20 lab=amp_p}
C {lab_pin.sym} 640 -400 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 940 -430 0 1 {name=l22 lab=inn}
C {lab_pin.sym} 940 -370 0 1 {name=l23 lab=gate_n}
C {lab_pin.sym} 1260 -430 0 1 {name=l24 lab=amp_n}
C {lab_pin.sym} 1260 -370 0 1 {name=l25 lab=gate_n}
C {lab_pin.sym} 1240 -400 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 320 -230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 320 -170 0 1 {name=l28 lab=amp_n}
C {lab_pin.sym} 280 -200 0 0 {name=l29 lab=gate_n}
C {lab_pin.sym} 320 -200 0 1 {name=l30 lab=vdd}
C {lab_pin.sym} 640 -230 0 1 {name=l31 lab=amp_n}
C {lab_pin.sym} 640 -170 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 600 -200 0 0 {name=l33 lab=gate_n}
C {lab_pin.sym} 640 -200 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 960 -230 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 960 -170 0 1 {name=l36 lab=mid_n}
C {lab_pin.sym} 920 -200 0 0 {name=l37 lab=amp_n}
C {lab_pin.sym} 960 -200 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 1280 -230 0 1 {name=l39 lab=mid_n}
C {lab_pin.sym} 1280 -170 0 1 {name=l40 lab=vss}
C {lab_pin.sym} 1240 -200 0 0 {name=l41 lab=amp_n}
C {lab_pin.sym} 1280 -200 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l44 lab=out}
C {lab_pin.sym} 280 0 0 0 {name=l45 lab=mid_n}
C {lab_pin.sym} 320 0 0 1 {name=l46 lab=vdd}
C {lab_pin.sym} 640 -30 0 1 {name=l47 lab=out}
C {lab_pin.sym} 640 30 0 1 {name=l48 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l49 lab=mid_n}
C {lab_pin.sym} 640 0 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 960 -30 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 960 30 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 920 0 0 0 {name=l53 lab=mid_p}
C {lab_pin.sym} 960 0 0 1 {name=l54 lab=vdd}
C {lab_pin.sym} 1280 -30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1280 30 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l57 lab=mid_p}
C {lab_pin.sym} 1280 0 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 320 170 0 1 {name=l59 lab=ib}
C {lab_pin.sym} 320 230 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 280 200 0 0 {name=l61 lab=ib}
C {lab_pin.sym} 320 200 0 1 {name=l62 lab=vss}
C {iopin.sym} -100 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -100 -640 0 0 {name=p4 lab=inn}
C {ipin.sym} -100 -620 0 0 {name=p5 lab=ib}
C {opin.sym} -100 -600 0 0 {name=p6 lab=out}
T {Each input is AC coupled into an inverter held at its own threshold by R1 or R2.} -100 -500 0 0 0.25 0.25 {}
T {With the ring stopped, out rests near mid-rail and the inverters draw class-A current.} -100 -470 0 0 0.25 0.25 {}
