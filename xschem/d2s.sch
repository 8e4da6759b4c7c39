v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coupling, about 8x the inverter gate} 330 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {self-bias from the filtered amp_p} 650 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -600 0 0 {name=R1
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
T {with C3, keeps amp_p ripple off the gate} 970 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -600 0 0 {name=R3
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
T {filter pole near 50 MHz} 1290 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -600 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {area for matching} 360 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {L = 0.3 matches far better than 0.15} 680 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -400 0 0 {name=M3 L=0.3 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {same load on amp_p as on amp_n} 1000 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -400 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {same load on amp_p as on amp_n} 1320 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -400 0 0 {name=M5 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to C1} 330 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {equal to R1} 650 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 -200 0 0 {name=R2
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
T {equal to R3} 970 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 -200 0 0 {name=R4
W=0.35
L=80
model=res_high_po
spiceprefix=X
mult=1}
T {equal to C3} 1290 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 -200 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {equal to M2} 360 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M6 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal to M3} 680 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 0 0 0 {name=M7 L=0.3 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {equal to M4} 1000 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=M8 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {equal to M5} 1320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M9 L=0.3 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {edge under 80 ps into 20 fF at ss} 360 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=M10 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {edge under 80 ps into 20 fF at ss} 680 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 200 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {gate load equal to M10 on mid_p} 1000 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 200 0 0 {name=M12 L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {gate load equal to M11 on mid_p} 1320 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 200 0 0 {name=M13 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {terminates ib, the cell is self-biased} 360 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M1 L=2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 -630 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 300 -570 0 1 {name=l2 lab=gate_p}
C {lab_pin.sym} 620 -630 0 1 {name=l3 lab=gate_p}
C {lab_pin.sym} 620 -570 0 1 {name=l4 lab=filt_p}
C {lab_pin.sym} 600 -600 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 940 -630 0 1 {name=l6 lab=filt_p}
C {lab_pin.sym} 940 -570 0 1 {name=l7 lab=amp_p}
C {lab_pin.sym} 920 -600 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 1260 -630 0 1 {name=l9 lab=filt_p}
C {lab_pin.sym} 1260 -570 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 320 -430 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -370 0 1 {name=l12 lab=amp_p}
C {lab_pin.sym} 280 -400 0 0 {name=l13 lab=gate_p}
C {lab_pin.sym} 320 -400 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 640 -430 0 1 {name=l15 lab=amp_p}
C {lab_pin.sym} 640 -370 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 600 -400 0 0 {name=l17 lab=gate_p}
C {lab_pin.sym} 640 -400 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 960 -430 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 960 -370 0 1 {name=l20 lab=mid_p}
C {lab_pin.sym} 920 -400 0 0 {name=l21 lab=amp_p}
C {lab_pin.sym} 960 -400 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1280 -430 0 1 {name=l23 lab=mid_p}
C {lab_pin.sym} 1280 -370 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 1240 -400 0 0 {name=l25 lab=amp_p}
C {lab_pin.sym} 1280 -400 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 300 -230 0 1 {name=l27 lab=inn}
C {lab_pin.sym} 300 -170 0 1 {name=l28 lab=gate_n}
C {lab_pin.sym} 620 -230 0 1 {name=l29 lab=gate_n}
C {lab_pin.sym} 620 -170 0 1 {name=l30 lab=filt_n}
C {lab_pin.sym} 600 -200 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 940 -230 0 1 {name=l32 lab=filt_n}
C {lab_pin.sym} 940 -170 0 1 {name=l33 lab=amp_n}
C {lab_pin.sym} 920 -200 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 1260 -230 0 1 {name=l35 lab=filt_n}
C {lab_pin.sym} 1260 -170 0 1 {name=l36 lab=vss}
C {lab_pin.sym} 320 -30 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l38 lab=amp_n}
C {lab_pin.sym} 280 0 0 0 {name=l39 lab=gate_n}
C {lab_pin.sym} 320 0 0 1 {name=l40 lab=vdd}
C {lab_pin.sym} 640 -30 0 1 {name=l41 lab=amp_n}
C {lab_pin.sym} 640 30 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 600 0 0 0 {name=l43 lab=gate_n}
C {lab_pin.sym} 640 0 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 960 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 960 30 0 1 {name=l46 lab=mid_n}
C {lab_pin.sym} 920 0 0 0 {name=l47 lab=amp_n}
C {lab_pin.sym} 960 0 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} 1280 -30 0 1 {name=l49 lab=mid_n}
C {lab_pin.sym} 1280 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 1240 0 0 0 {name=l51 lab=amp_n}
C {lab_pin.sym} 1280 0 0 1 {name=l52 lab=vss}
C {lab_pin.sym} 320 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 320 230 0 1 {name=l54 lab=out}
C {lab_pin.sym} 280 200 0 0 {name=l55 lab=mid_n}
C {lab_pin.sym} 320 200 0 1 {name=l56 lab=vdd}
C {lab_pin.sym} 640 170 0 1 {name=l57 lab=out}
C {lab_pin.sym} 640 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 600 200 0 0 {name=l59 lab=mid_n}
C {lab_pin.sym} 640 200 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 960 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 960 230 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 920 200 0 0 {name=l63 lab=mid_p}
C {lab_pin.sym} 960 200 0 1 {name=l64 lab=vdd}
C {lab_pin.sym} 1280 170 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1280 230 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 1240 200 0 0 {name=l67 lab=mid_p}
C {lab_pin.sym} 1280 200 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 320 370 0 1 {name=l69 lab=ib}
C {lab_pin.sym} 320 430 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 280 400 0 0 {name=l71 lab=ib}
C {lab_pin.sym} 320 400 0 1 {name=l72 lab=vss}
C {iopin.sym} -100 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -660 0 0 {name=p3 lab=inp}
C {ipin.sym} -100 -640 0 0 {name=p4 lab=inn}
C {ipin.sym} -100 -620 0 0 {name=p5 lab=ib}
C {opin.sym} -100 -600 0 0 {name=p6 lab=out}
T {Each input is AC coupled into an inverter held at its own threshold through R1 and R3 (R2 and R4).} -100 -900 0 0 0.25 0.25 {}
T {C3 and C4 keep the feedback off the gate at 800 MHz, so the ring sees a capacitor, not the Miller-divided resistor.} -100 -870 0 0 0.25 0.25 {}
T {With the ring stopped, out rests near mid-rail and the inverters draw class-A current.} -100 -840 0 0 0.25 0.25 {}
