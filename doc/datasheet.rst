===================
jujumerge datasheet
===================

1. Design
=========

jujumerge makes f_out = 100 MHz · N / 3 for N = 16 to 24 from a 100 MHz
reference. A three-stage differential ring gives taps 0, 1 and 2 (s0p, s2p,
s1p) 120° apart. Counter j is clocked from tap p_j = (j·N) mod 3 and starts
k_j = floor(j·N/3) cycles after counter 0, so merged edge j falls j·N/3 VCO
cycles after edge 0 and the merged feedback runs at 100 MHz. The detector
therefore compares at 100 MHz, and reference-side noise is multiplied by
N/3 rather than by N.

The frequency plan is given in the table below.

=====  ===========  =======  ==========  ===========
N      f_out (MHz)  N mod 3  taps p_j    offsets k_j
=====  ===========  =======  ==========  ===========
16     533.3        1        0 1 2       0 5 10
17     566.7        2        0 2 1       0 5 11
18     600.0        0        0 0 0       0 6 12
19     633.3        1        0 1 2       0 6 12
20     666.7        2        0 2 1       0 6 13
21     700.0        0        0 0 0       0 7 14
22     733.3        1        0 1 2       0 7 14
23     766.7        2        0 2 1       0 7 15
24     800.0        0        0 0 0       0 8 16
=====  ===========  =======  ==========  ===========

2. Blocks
=========

Every leaf cell is an xschem schematic on sky130_fd_pr devices. The table
below gives each cell's device count and its measured supply power at tt
from the runs named, all on the schematic.

=========  =======  ============================================  =====================
Cell       MOSFETs  Form                                          Power at tt (budget)
=========  =======  ============================================  =====================
bias       24       VDD/4 over 45.6 kOhm res_high_po, OTA,        0.42 mW with pfd and
                    start-up, eight 10 uA PMOS outputs            cpump (0.6 mW)
pfd        58       dynamic detector, OAI reset, 113 to 193 ps    in the line above
                    overlap over corners
cpump      91       5-bit steering pump, 2.5 uA steps, lvt        in the line above
                    follower on the idle node, 1 kOhm preset
lpf        0        4 kOhm res_high_po, 61 + 5 MIM units of       none
                    30 x 30 um (111 pF and 9.1 pF)
vcobias    39       complementary lvt V-to-I over res_high_po,    1.15 mW with vco_core
                    replica half cell for vbp                     (1.4 mW)
vco_core   51       three Maneatis stages, 4-bit MIM bank on      in the line above
                    each of the six nodes
d2s        13       AC-coupled self-biased inverter, dummy half   about 0.23 mW each
                                                                  (1.1 mW for six)
clksel     32       three identical transmission-gate branches    0.39 mW for the
tspcdiv    131      four TSPC 2/3 cells                           divider level
engen      512      synchroniser, 17-stage chain, launch,         (1.2 mW)
                    retime and hand-over flops per run
ormerge    20       three NOR3 slices, stack order rotated
clkbuf     4        two inverters into 100 fF                     0.37 mW (0.5 mW)
=========  =======  ============================================  =====================

The power figures come from each block's own bench or test deck at tt
(pump bench, vco scratch run at 803.7 MHz, divider deck at 800 MHz with
N = 24, outbuf bench). The macro's own figure is the loop bench's power row.

3. Oscillator
=============

The ring covers the range at every corner with a wide overlap of bands. The
table below is from the vco bench (``signoff sim signoff/jujumerge.toml vco``,
schematic), and the gain from scratch runs of the same netlists at
vctrl = VDD/2 in the band that the search picks.

======  ========  ========  ===========  =================  ==========
Corner  fmin      fmax      Overlap      Gain at 766.7 MHz  Relative
======  ========  ========  ===========  =================  ==========
tt      342 MHz   1096 MHz  84.0 %       483 MHz/V          0.64 /V
ss      259 MHz   884 MHz   81.9 %       458 MHz/V          0.60 /V
ff      440 MHz   1308 MHz  86.6 %       515 MHz/V          0.67 /V
======  ========  ========  ===========  =================  ==========

At ss no band reaches 766.7 MHz at VDD/2, so band 0 is used at 0.96 V, the
case that the search's end-of-range count covers. The tuning curves are in
doc/plots/vco_tuning.png, made by benches/vco_plot.py from the bench logs.

4. Loop
=======

The relative gain is close to 0.6 /V at every corner, so Kvco is nearly
proportional to f_out and the pump table is flat: icp = 14 (35 uA) for every
N. The table below gives the loop from model/loopfilter.py with the
detector's half-period delay, for the relative gain and pump current at
each corner (pump current scaled as VDD/R). It is a calculation, not a run
of the model bench, which is not built.

======  ========  ===========  ==============  ============
Corner  Relative  Icp          Bandwidth       Phase margin
======  ========  ===========  ==============  ============
tt      0.64 /V   35 uA        2.2 MHz         57°
ss      0.60 /V   28 uA        1.6 MHz         57°
ff      0.67 /V   44 uA        2.8 MHz         56°
======  ========  ===========  ==============  ============

5. Closed-loop runs
===================

The loop bench (benches/loop.py) finds the band that a binary search picks
at VDD/2 and the vctrl that puts the ring on the channel, from runs of the
ring with its bias at the corner. It then runs the macro at N = 23 from that
band and vctrl with the feedback 1.1 ns behind the reference. Both filter
nodes are preset off the lock point by the amount that leaves the filter's
slow mode out of the phase step (a few millivolts, from the averaged loop
equations with the measured gain), so the settling run fits in 1.2 us. The
lock figure is the spread of the three-edge mean phase error over the last
30 reference cycles.

At tt the whole macro is on transistors. A 50 ns window of the whole macro
took 136 to 148 s at tt with the machine loaded, so the settling run takes
about 40 to 60 minutes. At ss and ff the two-run form stands in: the
settling run with the ring and the dividers behavioural (model/behave),
fitted to the transistor ring's frequency and gain and to the divider's
latency at that corner, and ten reference cycles at N = 24 on transistors
alone, started in lock with the feedback 150 ps late, which must show ten
feedback edges and a vctrl that moves against the mean phase error. Each
figure names its run in the bench log. The power figure is the supply
power of the macro over those ten cycles, with 100 fF on clk_out.
