* cells for the jitter deck tests: the ports of vcobias and a few core devices
.subckt vcobias vdd vss en vctrl ib vbn vbp
XMND vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=2 W=4.5 nf=1
.ends
.subckt vco_core vdd vss vbn vbp band[3] band[2] band[1] band[0] s0p s0n s1p s1n s2p s2n
X5 s0p s2p tail0 vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.3
X46 vss vbn tail0 vss sky130_fd_pr__nfet_01v8 ad=0.65 pd=5.08 as=0.65 ps=5.08 w=4.5 l=2
X87 s0p s0p vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.65 pd=5.08 as=0.65 ps=5.08 w=4.5 l=0.35
X131 tail0 vbn vss vss sky130_fd_pr__nfet_01v8 ad=0.65 pd=5.08
+ as=0.65 ps=5.08 w=4.5 l=2
C1 vbn vss 0.5f
.ends
