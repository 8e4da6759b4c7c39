v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -600 0 0 {name=p1 lab=vctrl}
C {iopin.sym} -100 -580 0 0 {name=p2 lab=vc1}
C {iopin.sym} -100 -560 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1
W=2
L=23.4
model=res_high_po
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l1 lab=vc1}
C {lab_pin.sym} 300 30 0 1 {name=l2 lab=vctrl}
C {lab_pin.sym} 280 0 0 0 {name=l3 lab=vss}
T {R = 4.0k, set by L} 330 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=61 spiceprefix=X}
C {lab_pin.sym} 300 -190 0 1 {name=l4 lab=vc1}
C {lab_pin.sym} 300 -130 0 1 {name=l5 lab=vss}
T {C1 = 110p, 61 kit units of 30 x 30} 330 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -320 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 -350 0 1 {name=l6 lab=vctrl}
C {lab_pin.sym} 300 -290 0 1 {name=l7 lab=vss}
T {C2 = 3.6p, 2 units, pole near 11 MHz to leave phase for the ring lag} 330 -340 0 0 0.2 0.2 {}
