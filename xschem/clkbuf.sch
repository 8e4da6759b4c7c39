v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fan-out of four from the d2s} 360 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M1 L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {fan-out of four from the d2s} 680 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -600 0 0 {name=M2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {three units, edge under 100 ps into 100 fF at ss} 1000 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 -600 0 0 {name=M3 L=0.15 W=4 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {three units, duty within 1.5 % over corners} 1320 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 -600 0 0 {name=M4 L=0.15 W=2 nf=1 mult=3
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -630 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 320 -570 0 1 {name=l2 lab=mid}
C {lab_pin.sym} 280 -600 0 0 {name=l3 lab=in}
C {lab_pin.sym} 320 -600 0 1 {name=l4 lab=vdd}
C {lab_pin.sym} 640 -630 0 1 {name=l5 lab=mid}
C {lab_pin.sym} 640 -570 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 600 -600 0 0 {name=l7 lab=in}
C {lab_pin.sym} 640 -600 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 960 -630 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 960 -570 0 1 {name=l10 lab=out}
C {lab_pin.sym} 920 -600 0 0 {name=l11 lab=mid}
C {lab_pin.sym} 960 -600 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 1280 -630 0 1 {name=l13 lab=out}
C {lab_pin.sym} 1280 -570 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1240 -600 0 0 {name=l15 lab=mid}
C {lab_pin.sym} 1280 -600 0 1 {name=l16 lab=vss}
C {iopin.sym} -100 -700 0 0 {name=p1 lab=vdd}
C {iopin.sym} -100 -680 0 0 {name=p2 lab=vss}
C {ipin.sym} -100 -660 0 0 {name=p3 lab=in}
C {opin.sym} -100 -640 0 0 {name=p4 lab=out}
