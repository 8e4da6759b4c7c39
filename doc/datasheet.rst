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
pfd        60       dynamic detector, OAI reset with mirrored     in the line above
                    pull-up stacks, 109 to 184 ps overlap
cpump      137      5-bit steering pump, 2.5 uA steps, lvt        in the line above
                    follower on the idle node, preset to VDD/3,
                    VDD/2 or 2 VDD/3 through 250 Ohm, stacked
                    top switches held off from the filter
lpf        0        4 kOhm res_high_po, 61 + 2 MIM units of       none
                    30 x 30 um (111 pF and 3.6 pF)
vcobias    39       complementary lvt V-to-I over res_high_po,    1.15 mW with vco_core
                    replica half cell for vbp at a 0.27 VDD       (1.4 mW)
                    swing
vco_core   71       three Maneatis stages, 4-bit MIM bank on      in the line above
                    each of the six nodes, idle plates held
                    near VDD by biased PMOS
d2s        13       AC-coupled self-biased inverter, dummy half   about 0.23 mW each
                                                                  (1.1 mW for six)
clksel     32       three identical transmission-gate branches    0.39 mW for the
tspcdiv    131      four TSPC 2/3 cells                           divider level
engen      256      twisted ring of nine TSPC flops on tap 2,     (1.2 mW)
                    count selects, retime and hand-over flops
ormerge    20       three NOR3 slices, stack order rotated
clkbuf     4        two inverters into 100 fF                     0.37 mW (0.5 mW)
=========  =======  ============================================  =====================

The power figures come from each block's own bench or test deck at tt
(pump bench, vco scratch run at 803.7 MHz, divider deck at 800 MHz with
N = 24, outbuf bench), run before the detector, plate hold and engen of the
table were drawn, so they are not rerun for those cells. The macro's own
figure is the loop bench's power row.

engen is written by its generator, xschem/engen.py, next to it. The figures
below are from the CI run of commit af592ed on a clean clone (extracted
vco_core, schematic elsewhere). The divider bench gave margin_pct 60 at tt
(1750.8 MHz against a 1094.2 MHz ring), 40 at ss (1227.3 MHz against a
876.7 MHz ring) and 80 at ff (2378.8 MHz against a 1321.6 MHz ring, no clock
failed). The merge bench without mismatch placed the counters of all nine N
on their planned slots at every corner and gave spacing_ps 7.24 at tt, 6.97
at ss and 4.85 at ff (N = 20 at each). Its mismatch run at ss is in section
7. The design notes (section 12) keep the bench failures met on the way:
operating points that hung or failed, a ring kick lost after stepping,
starts raised before the ring ran, and the node shunt.

3. Oscillator
=============

The ring covers the range at every corner with a wide overlap of bands. The
table below is from the vco bench in the CI run of commit af592ed on a clean
clone (extracted vco_core, schematic elsewhere). The gain is the loop
bench's fit of the ring in the macro at its lock point for 766.7 MHz, in the
same run. The last column is the largest change of a tuning point read after
a power-up ramp and band steps against the same point from the operating
point, which the idle-plate hold keeps small. It is held to 0.5 % by the
project's own row powerup_tuning.

======  =======  ========  =======  ====================  ========
Corner  fmin     fmax      Overlap  Gain at 766.7 MHz     Power-up
======  =======  ========  =======  ====================  ========
tt      354 MHz  1094 MHz  84.7 %   500 MHz/V (0.653 /V)  0.074 %
ss      258 MHz  877 MHz   83.9 %   471 MHz/V (0.615 /V)  0.062 %
ff      465 MHz  1321 MHz  86.7 %   512 MHz/V (0.668 /V)  0.020 %
======  =======  ========  =======  ====================  ========

At ss no band reaches 766.7 MHz at VDD/2, so band 0 is used at 0.99 V. The
tuning curves are in doc/plots/vco_tuning.png, made by benches/vco_plot.py
from the vco bench logs of the same run.

4. Loop
=======

The replica holds the low end of the ring's swing at 0.73 VDD, so the
swing is 0.27 VDD. At that swing the lvt load diode carries part of the
tail current at every corner, and the symmetric load keeps its resistance
near swing over current. The relative gain of the extracted ring at its
lock point is then 0.45 to 0.78 /V over the corners and crossings run and
both end channels, lowest at ff, 1.89 V, 125 C and highest at ff for
N = 16, where band 15 locks at 0.77 V. Kvco thus follows f_out closely
enough for a flat pump table, icp = 13 (32.5 uA at tt) for every N. The
ring's frequency follows vctrl with a first-order lag of 7 to 28 ns, set by
the vcobias mirrors, which costs about 10 degrees of phase at the
crossover. C2 is therefore 2 MIM units (3.6 pF), which puts the filter's
pole near 11 MHz, rather than the 8.5 pF of the first cut. The model bench
(``benches/loop.py --mode model``) measures the blocks at its corner,
including the ring's gain and lag at the lock point of N = 16 and 24, fits
the edge-by-edge model and gives the closed-loop -3 dB bandwidth and the
phase margin. The table below is from the model bench at tt, ss and ff
(``signoff sim benches/crossings.toml model --corner C`` on the tree of
commit 3ccb9eb, model fitted to the extracted vco_core and the schematic
elsewhere). Section 9 gives the same rows at the eight crossings.

======  =========  =========  ======  ======
Corner  Bandwidth  Bandwidth  Margin  Margin
        N = 16     N = 24     N = 16  N = 24
======  =========  =========  ======  ======
tt      2.45 MHz   2.31 MHz   56.3°   57.0°
ss      2.43 MHz   2.08 MHz   54.3°   56.0°
ff      2.91 MHz   2.44 MHz   55.5°   56.5°
======  =========  =========  ======  ======

The lock times come from the same bench, with jm_ctrl run in Icarus around
the edge model of the corner. Its band table (all 16 bands at both edges of
W, ring alone), pump, filter, detector overlap and divider latency are
measured at that corner. A lock time runs from the release of reset, or from
the write of N, to the reference edge after which the mean phase error over
three merged edges stays within 10 ps of its final value, with at least
3 us of run after it. The cold lock is the worst over N = 16 to 24 and the
relock the worst of the sixteen one-step changes, each started in lock. The
table below is from the same run.

======  =========  =======
Corner  Cold lock  Relock
======  =========  =======
tt      7.03 us    3.66 us
ss      9.56 us    5.29 us
ff      7.67 us    3.42 us
======  =========  =======

These figures follow the divider bench's later start (jujumerge design
notes, section 12.15), whose clock sources begin at 1 ns rather than 2 ns.
That moves the clocks' phase at the start edge of the latency runs, so the
CI run of commit 5e9facf, before it, measured 16.107 and 16.660 VCO cycles
of latency at N = 16 and 24 at tt against 16.582 and 16.870 here, and gave
7.14 us and 3.46 us at tt and 3.55 us of relock at ff.

The merged feedback edges do not fall exactly N/3 VCO cycles apart, so the
detector sees phase errors that repeat every third reference cycle. Less
their mean, which the loop removes, they put a current at 33.3 MHz into the
filter, whose ripple on vctrl frequency-modulates the ring. The merge bench
computes that sideband from its own slot errors, the pump current at the
controller's code, the filter's R, C1 and C2 and the ring's gain, all
simulated in the same run (model/sideband.py). A plain divide-by-N has no
such pattern, and section 11 sets this sideband against its reference spur
at the same offset. The worst of N = 22, 23 and 24 was -80.8 dBc at tt,
-83.0 dBc at ss and -81.8 dBc at ff in the CI run of commit af592ed on a
clean clone (extracted vco_core), against the -30 dBc limit. Its 30 mismatch
samples at ss, run again on commit 1d58559 after 3 of them had stopped in
that CI run (section 7), gave -62.2 to -77.0 dBc.

5. Closed-loop runs
===================

The loop bench runs in the two-run form at every corner. The settling run has
the ring and the dividers behavioural (model/behave), fitted by the same
script to the transistor ring as it runs in the macro and to the transistor
divider at that corner. It starts from the pump's preset at VDD/2 on both
filter nodes, with the band that the plan's search picks and at least 1 ns of
phase error, and gives lock_ps. Its ring stand-in follows vctrl through the
first-order control lag that the ring alone shows at the lock point, and it
steps at most 100 ps. Its sequence (preset release at 30 ns, divider start at
40 ns, detector release 3 ns before the first compared merged edge and pump
enable 4 ns after it) is set by the bench and not taken from jm_ctrl through
d_cosim. The stand-in ring is fitted in the searched band alone, so it cannot
answer the counts that jm_ctrl makes in the other bands on its way there, and
jm_ctrl has no entry that starts after the search. The search and the whole
sequence run in the model bench instead, with jm_ctrl in Icarus around the
edge model and the measured table of all 16 bands. The settling run's mean
error over its last 30 cycles, ten rounds of the three merge phases, is the
static phase error of row static_phase_error. The whole macro then runs on
transistors at N = 23 (taps 0, 2, 1), started in lock at that error, takes
a 1 ns reference phase step and gives the count, the sign of the correction
and the response that the model is compared with. Its 6 cycles before the
step are far shorter than the loop's settling, so they give no static error
of their own. The power figure comes from ten cycles at N = 24 on
transistors, started in lock, with 100 fF on clk_out.

The edge model that the step response is compared with starts from the
transistor run's filter nodes and first phase error and runs the same 12
cycles before the step. Its ring is the macro fit with the control lag and
the start-up drift that the bench measures on the ring alone at the lock
point, and its pump carries the idle current that gives the settling run's
static error. The table below is from the CI run of commit af592ed on a
clean clone (extracted vco_core, schematic elsewhere). The settling run runs 450
reference cycles, and the lock time is the release of the detector to the
edge after which the three-edge mean stays within 20 ps of its final value.
At ss the per-cycle errors carry a few ps of numerical spread from the time
step (jujumerge design notes, section 12.5), which is most of the lock_ps
figure there. The static phase errors of that run are in section 5.1.

======  ===========  =========  ===========  =======
Corner  lock_ps      Lock time  Model error  Power
======  ===========  =========  ===========  =======
tt      0.00194 ps   1.41 us    3.73 %       3.94 mW
ss      1.68 ps      3.07 us    4.00 %       3.45 mW
ff      0.409 ps     0.90 us    3.95 %       4.90 mW
======  ===========  =========  ===========  =======

The power row is judged at tt only.

5.1 Static phase error
----------------------

In lock the pump must cancel any current that reaches the filter between
its pulses, so fb settles off ref by that idle current over Icp times the
reference period, besides the detector's and pump's own offset. The pump
bench prints the idle current (vctrl held at VDD/2, pump enabled, detector
in reset), and the project row pump_idle holds it within 100 nA, 31 ps at
code 13. The preset's top switches are stacked pairs whose middle node is
held at vss while they are off, so they leak nothing into the filter.

The settled figures come from ``make settle-held``, which holds the whole
transistor macro in lock at N = 23 for 90 reference cycles (HELD_CYCLES),
started at the settling run's final error (the seed) with the filter at the
lock level of the macro fit. It reads the mean over the last 30 cycles and
refuses a run whose mean still moves by more than 3 ps between the last two
15-cycle windows (the last move). The table below gives the pump bench's
idle current of the old cell (single top switches) and of the present one,
and the held run of the present one, with its reference cycles and
ngspice seconds. The pump figures are from ``signoff sim
benches/crossings.toml pump --corner C`` on commit b209f93, the old cell's
with the cpump schematic of commit df2ae4e. The held runs of tt to
ff_hot_high ran the same bench on commit b209f93, whose stand-in had 60 ps
merged edges (ff_hot_high with the cycle count that commit d97a623 made
settable), and those of ss_cold to ff_high_rc ran ``signoff sim
benches/held.toml loop --corner C`` on commit d97a623, whose stand-in takes
the measured rise time. Every figure is from the schematic cells with the
extracted vco_core, and the held runs were made on the ring of the
earlier 0.305 VDD swing (jujumerge design notes, section 20). They were not
repeated on the present swing.

===========  =========  =========  ========  ========  =========  ===========
Corner       Idle, old  Idle       Seed      Settled   Last move  Held run
===========  =========  =========  ========  ========  =========  ===========
tt           2.9 nA     -0.003 nA  -6.5 ps   -26.2 ps  -0.42 ps   91, 1397 s
ss           170 nA     -1.24 nA   +4.2 ps   -25.5 ps  -2.97 ps   91, 1253 s
ff           0.13 nA    0.00 nA    -0.5 ps   -12.7 ps  -0.23 ps   91, 2125 s
tt_hot       1285 nA    -1.25 nA   -4.9 ps   -24.9 ps  +0.46 ps   91, 1373 s
ff_hot_low   6435 nA    -0.94 nA   -2.9 ps   -23.4 ps  -1.56 ps   91, 1372 s
ff_hot_high  7792 nA    -1.03 nA   +1.0 ps   -13.7 ps  +0.32 ps   211, 3323 s
ss_cold      0.00 nA    0.00 nA    -40.8 ps  -54.4 ps  +1.02 ps   91, 1302 s
ss_hot_high  197 nA     -1.34 nA   -19.6 ps  -23.0 ps  -2.35 ps   91, 1345 s
ff_cold_low  0.07 nA    0.00 nA    -25.5 ps  -29.1 ps  +0.41 ps   91, 1427 s
ss_low_rc    170 nA     -1.24 nA   -19.8 ps  -27.2 ps  -1.11 ps   91, 1303 s
ff_high_rc   0.13 nA    0.00 nA    -11.6 ps  -18.4 ps  +0.37 ps   91, 2454 s
===========  =========  =========  ========  ========  =========  ===========

At ff_hot_high, where the ring's gain is lowest, 90 cycles did not settle:
the filter started 2.2 mV off the level at which the transistor macro
locks, and the error rose to +69 ps before it came back, so that corner ran
with HELD_CYCLES = 210. The worst settled error is -54.4 ps at ss_cold,
against the 150 ps limit. The old cell's idle current is 415 to 2063 ps of
offset at code 13 at the three hot corners with typical or fast
transistors, and the loop bench stopped there at its first macro fit,
because vctrl moved with the pump off.

Row static_phase_error in the sign-off takes the settling run's mean over
its last 30 cycles. Its stand-in merged edges rise in the time that the
bench measures on the macro's first edges at the corner (112 ps at tt,
132 ps at ss, 100 ps at ff), and with them the loop bench gives -15.2 ps at
tt, -26.0 ps at ss and -7.7 ps at ff on the present swing (CI run of commit
af592ed). On the earlier swing it gave -17.5, -24.6 and -9.5 ps (``signoff
sim signoff/jujumerge.toml loop --corner C`` on commit d97a623), 0.9 to
8.7 ps less negative than the held runs of the table. With 60 ps edges it
read 10 to 30 ps less negative (jujumerge design notes, section 19.2).

6. Controller
=============

jm_ctrl is synthesisable SystemVerilog (rtl/) clocked by the 100 MHz
reference. It holds the start-up sequencer, the band search, the relock, lock
detection, the pump table and a register block. Every reference-domain flop
has an asynchronous reset whose release is synchronised to clk_ref.

6.1 Ports
---------

The controller's ports are listed in the table below. Every output comes from
a flop, except rdata (a read of the register that addr selects) and sel1,
sel2, k1, k2 and icp (the programming table of 6.4 on the applied N).

===========  =========  =====  ==========================================================
Port         Direction  Width  Function
===========  =========  =====  ==========================================================
clk_ref      in         1      100 MHz reference
rst_n        in         1      asynchronous reset, active low
fb           in         1      merged feedback clock from ormerge
addr         in         8      register address
wdata        in         8      write data
we           in         1      write strobe, sampled on the rising edge of clk_ref
rdata        out        8      read data of the register at addr
en           out        1      bias and ring enable
preset       out        1      drives vctrl and vc1 to the level that plevel selects
plevel       out        2      preset level: 00 VDD/2, 01 VDD/3 (low edge of W),
                               10 2 VDD/3 (high edge of W)
pump_en      out        1      charge pump enable
pfd_rst      out        1      holds the detector cleared
div_start    out        1      counters run while high, restart on its rising edge
n            out        5      divide ratio N
sel1, sel2   out        2      clock selects of counters 1 and 2
k1, k2       out        5      start offsets of counters 1 and 2
band         out        4      ring band, band 0 the fastest
icp          out        5      pump code, 2.5 uA a step
lock         out        1      loop in lock
cal_done     out        1      band calibrated and the loop closed at the present N
cal_fail     out        1      no band brings the ring to the channel
===========  =========  =====  ==========================================================

6.2 Registers
-------------

The register block is given in the table below. A read of an unlisted
address returns 0, and a write to it is ignored.

=======  =======  ======  =============================================================
Address  Name     Access  Bits
=======  =======  ======  =============================================================
0x00     N        rw      [4:0] target N, 24 after reset. A write of 16 to 24 starts
                          a relock (or a cold start when no band is calibrated). Any
                          other value is refused, sets ERROR and changes nothing.
0x01     CONTROL  rw      [0] AUTO_RELOCK, a new search after a loss of lock.
                          [1] SEARCH, write 1 to run the full search, reads 0.
                          A band holds near the temperature of its search only
                          (section 6.3).
0x02     STATUS   r, w1c  [0] LOCK, [1] CAL_DONE, [2] CAL_FAIL, [3] ERROR (write 1 to
                          clear)
0x03     BAND     r       [3:0] band, [5:4] plevel
0x04     COUNT    r       last feedback count, 255 when above
0x05     ICP      r       [4:0] pump code
0x06     STATE    r       [3:0] sequencer state, [6:4] count mode
=======  =======  ======  =============================================================

After reset the macro is off (en low, preset on at VDD/2, pump off, pfd
cleared, counters held) until N is written or SEARCH is set. A host reads
STATUS until CAL_DONE or CAL_FAIL is set.

6.3 Sequences
-------------

Every count opens a window on the falling edge of clk_ref, so in lock the
feedback edges sit half a period away from its transitions. The window is
synchronised into the fb domain, counted there by a saturating 9-bit counter
with asynchronous reset, and acknowledged back to clk_ref through two flops.
A count whose acknowledgement does not return within 24 reference cycles
after the window reads 0 and clears the fb domain. A stopped fb therefore
reads as a slow ring, which ends the search in cal_fail and declares a loss
of lock.

The start-up enables the bias and the ring with the preset on at VDD/2, the
pump off and the pfd cleared, loads the codes of N while the counters are
held, and releases the counters before the search. The search then tests
bands 8, 4 or 12 and so on, keeping a band whose count exceeds the window
(the ring too fast). One more count, of the neighbour of the last trial,
picks the band whose count is nearer the target. A tie goes to the band on
the target's side. When that band is 0 or 15 it is counted again with the
preset at the edge of W toward the target (2 VDD/3 when the ring is slow),
and cal_fail is set only if that count still misses. The sequencer then
holds in that state with the preset on and the pump off, and lock is never
asserted.

The search calibrates the band at the temperature of that moment. At
typical and slow transistors a band found at one end of the temperature
range does not hold the channel at the other, so a host that expects the
temperature to move sets SEARCH again, or sets AUTO_RELOCK so that a loss of
lock starts a new search.

After the search the counters are held for two cycles, the preset is
released and the pump enabled, and on the next edge the counters restart
with the pfd released. The pfd is armed before the first feedback edge, so
that edge is paired with the next reference edge. A write of N while
calibrated stops the pump, clears the pfd, holds the counters for four
cycles while the codes change, and presets vctrl to VDD/2. The controller
keeps the count of the present band at VDD/2, scaled by the N it was taken
at. When that count puts the new N within three counts of the window, the
relock restarts after the preset with no count. Otherwise it counts the
present band over 32 cycles and moves one band at a time, at most twice,
until two counts bracket the target or a count lands within one of 32, and
takes the nearer. A count that misses at band 0 or 15 is followed by the
range-end count at the edge of W toward the target, not by the full search,
and cal_fail is set when that count also misses. After a range-end count the
loop restarts from whichever of VDD/2 and the edge of W gave the count nearer
the window. When two moves do not bracket the target away from the range
ends, the full search runs before the pump is enabled.

Lock is declared on two consecutive 128-cycle windows that count exactly
128, and lost on one window that differs by two or more or times out. A
write of N and a search clear it. The table below gives the lengths in
reference cycles.

==========================================  ======
Step                                        Cycles
==========================================  ======
Start-up before the search                  48
Search step (settle, count)                 16 + 64
Final count (settle, count)                 16 + 64
Range-end count (preset settle, count)      32 + 64
Relock preset before the first count        20
Relock move (settle, count)                 8 + 32
Acknowledgement after a window, typical     5
Time-out after a window                     24
Restart to pump and pfd                     3
Lock window                                 128
==========================================  ======

6.4 Programming table
---------------------

The codes below follow from the frequency plan (section 1). The pump code is
a table in the controller. The measured relative gain is nearly flat in
f_out (section 4), so every entry is 14 today. The band and the locked vctrl
at each corner are those of the model bench's cold-lock cases, with jm_ctrl
around the edge model of that corner (CI run of commit ace0e84, model fitted
to the schematic ring alone).

=====  ====  ====  ==  ==  ===  ============  ============  ============
N      sel1  sel2  k1  k2  icp  Band at tt    Band at ss    Band at ff
=====  ====  ====  ==  ==  ===  ============  ============  ============
16     1     2     5   10  14   10 (0.91 V)   5 (0.90 V)    15 (0.85 V)
17     2     1     5   11  14   9 (0.93 V)    4 (0.89 V)    15 (0.93 V)
18     0     0     6   12  14   7 (0.87 V)    3 (0.88 V)    13 (0.91 V)
19     1     2     6   12  14   7 (0.95 V)    2 (0.85 V)    12 (0.93 V)
20     2     1     6   13  14   5 (0.86 V)    1 (0.82 V)    11 (0.95 V)
21     0     0     7   14  14   5 (0.93 V)    1 (0.89 V)    10 (0.97 V)
22     1     2     7   14  14   4 (0.92 V)    0 (0.84 V)    9 (0.97 V)
23     2     1     7   15  14   3 (0.89 V)    0 (0.91 V)    8 (0.97 V)
24     0     0     8   16  14   2 (0.86 V)    0 (0.98 V)    7 (0.97 V)
=====  ====  ====  ==  ==  ===  ============  ============  ============

6.5 Verification
----------------

The logic bench (tb/logic.py, ``signoff sim signoff/jujumerge.toml logic``)
runs the reset test in Icarus and 22 cocotb cases on Icarus. In each
case the controller drives the edge-by-edge loop model (model/pll.py) as its
plant, with the ring's band table from the vco bench at tt on the extracted core
(tb/bands_tt.csv, written by tb/band_table.py from that bench's log at
commit ef2ef75), the pump at code 13 with a 150 ps overlap, the filter as
drawn and an assumed divider latency of N + 3 VCO cycles. The figures are
therefore from the model, not from transistors. A monitor checks in every
cycle that sel, k and icp follow N, that the codes change only while the
counters are held, that the pump is never enabled with the preset on, and
that lock never stands with cal_fail or with the pump off. Every lock is
checked for the target N, for a ring within 0.2 % of the channel and for a
mean phase error under 150 ps over 32 cycles.

The cases are given in the table below, each with what it checks. In the
logic bench of the CI run of commit 3e79dd7 every case passed. A scale names
the ring as a fraction of the tt band table, so that a range end falls where
the case needs it.

===================================  =====================================================
Case                                 What it checks
===================================  =====================================================
cold_lock_n16, _n20, _n24            search, restart and lock, no cal_fail
relock 16 to 17, 17 to 16            one-step relocks inside the band table's middle
relock 23 to 24, 24 to 23            one-step relocks near the fast end
write_16_to_24                       a write across the range runs the full search
ring_too_slow_fails                  scale 0.685: cal_fail, never lock or pump
range_end_locks                      scale 0.844: 800 MHz locks in band 0 above VDD/2
range_end_restart_level (two)        scales 0.844 and 0.76 at N = 23: the loop restarts
                                     from VDD/2 or from the edge of W, whichever count
                                     was nearer the window
relock_at_range_end                  scale 0.844, 23 to 24 in band 0: range-end count,
                                     no full search
relock_at_slow_end                   scale 1.42, 17 to 16 in band 15: range-end count,
                                     no full search
relock_past_range_end_fails          scale 0.76, 23 to 24: band 0 tops at 790 MHz, so
                                     cal_fail, with no other band and no pump
relock_skips_counts                  22 to 23 inside band 3: no count before the pump
fb_stopped_in_search                 cal_fail with no hang, then lock once fb returns
fb_stopped_in_lock                   loss of lock, then with AUTO_RELOCK a search that
                                     ends in cal_fail
invalid_n_refused                    N = 0, 15, 25, 31 set ERROR and change nothing
write_in_search                      a write of 24 during the search at 16 locks at 24
search_command                       SEARCH clears lock and runs the search
reset_in_search                      reset values in reset, idle after it, then lock
range_end_locks_falling_ring         a ring mirrored to fall with vctrl, scale 0.844:
                                     800 MHz locks in band 0, counted at the bottom of W
===================================  =====================================================

The bench's figures in that run are given in the table below, with the
synthesis of the same tree (tb/synth.py). Yosys (read_slang, ``synth``, flattened generic
cells) synthesises the controller with no latch, no loop and no front-end
warning, and the unit tests repeat that synthesis.

==========================  =====
Figure                      Value
==========================  =====
failures                    0
cases                       23
reset_unknown_bits          0
CPU time of the bench       22 s
Synthesised cells           1499
Flops                       148
Latches and loops           0
==========================  =====

The planted logic fault (tests/faults/relock_wrong_way.patch) turns the
relock's band move the wrong way. In the faults check of the CI run of
commit 3e79dd7 the logic bench gave 2 failures of 23 cases with it, and
sign-off lists it as a fault that row logic_failures must catch.

6.6 Implementation
------------------

The controller goes through the stock OpenROAD flow of the kit's sky130hd
platform (flow/config.mk, flow/constraint.sdc), and flow/run.py then times
the routed block with its extracted parasitics, one Liberty at a time. The
slow corner is sky130_fd_sc_hd ss_100C_1v60 and the fast one ff_n40C_1v95,
both with a 5 % derate (0.95 early, 1.05 late). clk_ref runs at 10 ns and
fb at 4 ns, the fastest merged clock that the band search can meet. The two
clocks are asynchronous, and every crossing, through the two-flop
synchronisers of jm_fbcount and its count bus, is held to one fb period.
The table below gives the figures of ``signoff sim signoff/jujumerge.toml
flow`` on the tree of commit 5796de3 (routed layout, extracted wiring).
The flow bench of the CI run of commit 0ef1abc printed the same figures
with 473 CPU seconds.

==================================  ==============================
Figure                              Value
==================================  ==============================
slack_slow_ns (setup and hold)      0.366 (setup, fb counter)
slack_fast_ns (setup and hold)      0.200 (hold)
violations (routing and antenna)    0
derate_pct                          5
Cells                               1655 (13549 um2)
Core area                           40097 um2
CPU time of the bench               517 s
==================================  ==============================

The first routed block missed the slow corner by 1.48 ns on the count
times N into band_rate, which is now multiplied a cycle after the count is
chosen (jujumerge design notes, section 16.3).

7. Spacing under mismatch
=========================

The merged edges must fall N/3 VCO cycles apart within 25 ps at 3 sigma over
mismatch at ss. The table below sets the measured lines beside the plan's
budget (3-sigma parts added as the root of squares, systematic parts
directly). The d2s line is the skew of two converters on one ring stage from
the d2s bench at ss (30 samples), and the systematic line is the merge
bench's worst nominal spacing over the nine N at the three corners, both
from the CI run of commit af592ed on a clean clone (extracted vco_core,
schematic elsewhere). The ring's tap mismatch and the clock select and
counter paths are not measured alone.

=========================================  =======  ====================
Source                                     Budget   Measured
=========================================  =======  ====================
Ring tap phase mismatch                    8 ps     not measured alone
d2s mismatch                               8 ps     21.4 ps
clksel and counter output mismatch         8 ps     not measured alone
ormerge input mismatch                     4 ps     not measured alone
Systematic, mismatch off                   6 ps     7.2 ps
Total                                      20.4 ps  over 25 ps
=========================================  =======  ====================

The drawn d2s alone takes more than twice its budget, the extracted core's
taps 1 and 2 arrive about 7 ps late (jujumerge design notes, section 13.2),
and the total misses the limit. In that run 3 of the 30 merge samples
stopped before their channels, because their sweep ended at band 5
(jujumerge design notes, section 20.3). With the sweep mended, the merge
bench at ss (``signoff sim signoff/jujumerge.toml merge --corner ss
--samples 30`` on commit 1d58559) placed all counters of N = 16, 17, 22, 23
and 24 in every one of the 30 samples, and their worst spacings spread from
11.8 to 58.7 ps, mean 28.1 ps and sigma 12.5 ps, so the mean plus 3 sigma
that row spacing_error judges is 65.6 ps. Their sideband gave -62.2
to -77.0 dBc, which meets row sideband_mismatch. A differential
converter that took the d2s line to 14.7 ps in the d2s bench lost counter
slots under mismatch at ss and did not land (jujumerge design notes, section
11). In those samples N = 24, where every counter runs from tap 0 through
the same converter, still spread 4.3 to 45.3 ps, so the counter path carries
a large share that has no line of its own yet.

8. Ring core layout
===================

vco_core is the one drawn block. layout/vco_core.tcl draws it in Magic and
the build writes build/layout/vco_core.gds. Three identical columns of
16.4 um hold one delay cell each. Under every cell lies the bank of its p
node (row A) and, below that, the bank of its n node (row B), each bank with
its binary switches and plate-hold devices in a row of its own. The stage
nodes and the two bias lines run on a bus of eight metal3 tracks between
row A and the cells, every track over the full width, so that every node
sees the same track length. The n bank's top plate is brought up on metal4
in the gap between p banks. Ties run along every switch row and both edges
of the cells. Every bench of the macro simulates the extracted core
(capacitance only) with the schematic of every other block.

.. image:: plots/vco_core_layout.png

The table below gives the drawn core's figures from ``signoff run
signoff/vco_core.toml`` (extracted) in the CI run of commit af592ed, whose
core bench takes its bias from vcobias.

======================================  ===========================
Figure                                  Value
======================================  ===========================
Area                                    4172 um2 (60.3 x 69.2 um)
DRC (KLayout deck and Magic, full)      0 errors
LVS (Magic extraction, Netgen)          match
Stage-node wiring                       34 to 37 fF a node
core_fmax at tt, ss, ff                 1094.1, 876.7, 1321.5 MHz
======================================  ===========================

The first layout ran band 0 at 634 MHz at ss, because its stage tracks
coupled about 11 fF each to their neighbours (jujumerge design notes,
section 13.1).

9. Crossings
============

Each block's shortest bench runs once at the crossings of process, supply
and temperature that the specification's ranges allow, and at slow
transistors with low passives and fast transistors with high passives. The
crossings are given in the table below.

===========  =======  ======  ===========  =============
Crossing     Process  Supply  Temperature  Res and cap
===========  =======  ======  ===========  =============
ss_cold      ss       1.71 V  -40 C        high
ss_hot_high  ss       1.89 V  125 C        high
ff_hot_low   ff       1.71 V  125 C        low
ff_cold_low  ff       1.71 V  -40 C        low
tt_hot       tt       1.8 V   125 C        typical
ff_hot_high  ff       1.89 V  125 C        low
ss_low_rc    ss       1.71 V  125 C        low
ff_high_rc   ff       1.89 V  -40 C        high
===========  =======  ======  ===========  =============

The benches are vco (bias, vcobias, vco_core, d2s loads), pump (bias, pfd,
cpump, and lpf for the enable step and preset levels), outbuf (clkbuf, d2s),
divider (clksel, tspcdiv, engen, ormerge on the ring), d2s and model (the
loop rows: bandwidth and phase margin for N = 16 and 24, lock times and
jitter). The d2s bench runs without sampled rows and draws its own 30
mismatch samples, about two CPU-minutes. Every row is judged at each
crossing, also those that the sign-off judges at fewer corners.

The results are given in the table below, with every figure that a row
judges, each crashed run and the CPU seconds that each run printed (a
command bench's own count, a deck's ngspice analysis time).
build/crossings/crossings.csv holds the same table with every other printed
figure as well.

.. crossings begin: written by benches/crossings.py, do not edit

Runs of commit af592ed on the extracted vco_core and the schematic of every other cell.

===========  =======  ================  ===========  =============================
Crossing     Bench    Figure            Value        Verdict
===========  =======  ================  ===========  =============================
ss_cold      vco      fmin_mhz          401.12       band_low met
ss_cold      vco      fmax_mhz          1236.2       band_high met
ss_cold      vco      overlap_pct       79.509       band_overlap met
ss_cold      vco      powerup_diff_pct  0.56042      powerup_tuning missed
ss_cold      vco      cpu_s             1221         no row
ss_cold      pump     mismatch_pct      4.8287       pump_mismatch met
ss_cold      pump     deadzone_ps       0            dead_zone met
ss_cold      pump     idle_na           -6.6613e-05  pump_idle met
ss_cold      pump     cpu_s             53.6622      no row
ss_cold      outbuf   duty_pct          52.239       duty_cycle met
ss_cold      outbuf   cpu_s             6.56465      no row
ss_cold      divider  margin_pct        -30          divider_margin missed
ss_cold      divider  cpu_s             365          no row
ss_cold      d2s      run               none         crashed, exit 1, d2s_sample1: 11 rising edges after settling, 12 needed
ss_cold      d2s      spread_ps         none         d2s_spread not measured
ss_cold      d2s      cpu_s             193          no row
ss_cold      model    run               none         crashed, exit 1, jitter_n24: the double kick gives +27% against the single kicks
ss_cold      model    bw_n16_mhz        none         bandwidth_n16 not measured
ss_cold      model    bw_n24_mhz        none         bandwidth_n24 not measured
ss_cold      model    pm_n16_deg        none         phase_margin_n16 not measured
ss_cold      model    pm_n24_deg        none         phase_margin_n24 not measured
ss_cold      model    cold_lock_us      none         cold_lock not measured
ss_cold      model    relock_us         none         relock not measured
ss_cold      model    jitter_ps         none         jitter not measured
ss_cold      model    jitter_ps         none         jitter_stretch not measured
ss_cold      model    cpu_s             965          no row
ss_hot_high  vco      fmin_mhz          250.25       band_low met
ss_hot_high  vco      fmax_mhz          830.88       band_high met
ss_hot_high  vco      overlap_pct       81.525       band_overlap met
ss_hot_high  vco      powerup_diff_pct  0.060191     powerup_tuning met
ss_hot_high  vco      cpu_s             1267         no row
ss_hot_high  pump     mismatch_pct      1.128        pump_mismatch met
ss_hot_high  pump     deadzone_ps       0            dead_zone met
ss_hot_high  pump     idle_na           -1.3438      pump_idle met
ss_hot_high  pump     cpu_s             32.1514      no row
ss_hot_high  outbuf   duty_pct          51.785       duty_cycle met
ss_hot_high  outbuf   cpu_s             10.9798      no row
ss_hot_high  divider  run               none         crashed, exit 1, ngspice exited with 1 on divider_clock0_n24.sp, see /work/w22x/build/crossings/ss_hot_high.divider/spec/divider/ss_hot_high/divider_clock0_n24.log
ss_hot_high  divider  margin_pct        none         divider_margin not measured
ss_hot_high  divider  cpu_s             316          no row
ss_hot_high  d2s      spread_ps         15.773       d2s_spread missed
ss_hot_high  d2s      cpu_s             423          no row
ss_hot_high  model    bw_n16_mhz        2.4723       bandwidth_n16 met
ss_hot_high  model    pm_n16_deg        55.486       phase_margin_n16 met
ss_hot_high  model    bw_n24_mhz        2.114        bandwidth_n24 met
ss_hot_high  model    pm_n24_deg        57.06        phase_margin_n24 met
ss_hot_high  model    jitter_ps         64.018       jitter missed
ss_hot_high  model    jitter_ps         64.018       jitter_stretch missed
ss_hot_high  model    cold_lock_us      9.44         cold_lock met
ss_hot_high  model    relock_us         5.14         relock met
ss_hot_high  model    cpu_s             1186         no row
ff_hot_low   vco      fmin_mhz          440.65       band_low met
ff_hot_low   vco      fmax_mhz          1105.9       band_high met
ff_hot_low   vco      overlap_pct       84.884       band_overlap met
ff_hot_low   vco      powerup_diff_pct  0.057767     powerup_tuning met
ff_hot_low   vco      cpu_s             1225         no row
ff_hot_low   pump     mismatch_pct      3.4234       pump_mismatch met
ff_hot_low   pump     deadzone_ps       0            dead_zone met
ff_hot_low   pump     idle_na           -0.94275     pump_idle met
ff_hot_low   pump     cpu_s             41.0211      no row
ff_hot_low   outbuf   duty_pct          52.862       duty_cycle met
ff_hot_low   outbuf   cpu_s             8.74734      no row
ff_hot_low   divider  margin_pct        80           divider_margin met
ff_hot_low   divider  cpu_s             1098         no row
ff_hot_low   d2s      spread_ps         19.131       d2s_spread missed
ff_hot_low   d2s      cpu_s             516          no row
ff_hot_low   model    bw_n16_mhz        1.8154       bandwidth_n16 met
ff_hot_low   model    pm_n16_deg        53.072       phase_margin_n16 met
ff_hot_low   model    bw_n24_mhz        1.7476       bandwidth_n24 met
ff_hot_low   model    pm_n24_deg        53.269       phase_margin_n24 met
ff_hot_low   model    jitter_ps         48.03        jitter missed
ff_hot_low   model    jitter_ps         48.03        jitter_stretch missed
ff_hot_low   model    cold_lock_us      6.99         cold_lock met
ff_hot_low   model    relock_us         3.75         relock met
ff_hot_low   model    cpu_s             1076         no row
ff_cold_low  vco      fmin_mhz          505.02       band_low met
ff_cold_low  vco      fmax_mhz          1391         band_high met
ff_cold_low  vco      overlap_pct       86.776       band_overlap met
ff_cold_low  vco      powerup_diff_pct  0.11593      powerup_tuning met
ff_cold_low  vco      cpu_s             1135         no row
ff_cold_low  pump     mismatch_pct      4.2443       pump_mismatch met
ff_cold_low  pump     deadzone_ps       0            dead_zone met
ff_cold_low  pump     idle_na           0            pump_idle met
ff_cold_low  pump     cpu_s             17.9886      no row
ff_cold_low  outbuf   duty_pct          51.466       duty_cycle met
ff_cold_low  outbuf   cpu_s             4.94551      no row
ff_cold_low  divider  margin_pct        40           divider_margin met
ff_cold_low  divider  cpu_s             655          no row
ff_cold_low  d2s      spread_ps         26.936       d2s_spread missed
ff_cold_low  d2s      cpu_s             465          no row
ff_cold_low  model    bw_n16_mhz        2.6763       bandwidth_n16 met
ff_cold_low  model    pm_n16_deg        55.822       phase_margin_n16 met
ff_cold_low  model    bw_n24_mhz        2.129        bandwidth_n24 met
ff_cold_low  model    pm_n24_deg        56.042       phase_margin_n24 met
ff_cold_low  model    jitter_ps         69.337       jitter missed
ff_cold_low  model    jitter_ps         69.337       jitter_stretch missed
ff_cold_low  model    cold_lock_us      8.07         cold_lock met
ff_cold_low  model    relock_us         3.83         relock met
ff_cold_low  model    cpu_s             1063         no row
tt_hot       vco      fmin_mhz          330.55       band_low met
tt_hot       vco      fmax_mhz          935.56       band_high met
tt_hot       vco      overlap_pct       82.275       band_overlap met
tt_hot       vco      powerup_diff_pct  0.076565     powerup_tuning met
tt_hot       vco      cpu_s             998          no row
tt_hot       pump     mismatch_pct      1.6507       pump_mismatch met
tt_hot       pump     deadzone_ps       0            dead_zone met
tt_hot       pump     idle_na           -1.2489      pump_idle met
tt_hot       pump     cpu_s             19.5224      no row
tt_hot       outbuf   duty_pct          52.132       duty_cycle met
tt_hot       outbuf   cpu_s             4.59866      no row
tt_hot       divider  margin_pct        80           divider_margin met
tt_hot       divider  cpu_s             1026         no row
tt_hot       d2s      spread_ps         17.107       d2s_spread missed
tt_hot       d2s      cpu_s             442          no row
tt_hot       model    bw_n16_mhz        2.0408       bandwidth_n16 met
tt_hot       model    pm_n16_deg        56.798       phase_margin_n16 met
tt_hot       model    bw_n24_mhz        1.917        bandwidth_n24 met
tt_hot       model    pm_n24_deg        57.143       phase_margin_n24 met
tt_hot       model    jitter_ps         52.865       jitter missed
tt_hot       model    jitter_ps         52.865       jitter_stretch missed
tt_hot       model    cold_lock_us      7.96         cold_lock met
tt_hot       model    relock_us         3.67         relock met
tt_hot       model    cpu_s             997          no row
ff_hot_high  vco      fmin_mhz          462.8        band_low met
ff_hot_high  vco      fmax_mhz          1071.5       band_high met
ff_hot_high  vco      overlap_pct       78.247       band_overlap met
ff_hot_high  vco      powerup_diff_pct  0.04256      powerup_tuning met
ff_hot_high  vco      cpu_s             1049         no row
ff_hot_high  pump     mismatch_pct      2.3583       pump_mismatch met
ff_hot_high  pump     deadzone_ps       0            dead_zone met
ff_hot_high  pump     idle_na           -1.0328      pump_idle met
ff_hot_high  pump     cpu_s             19.8361      no row
ff_hot_high  outbuf   duty_pct          52.795       duty_cycle met
ff_hot_high  outbuf   cpu_s             3.68918      no row
ff_hot_high  divider  margin_pct        80           divider_margin met
ff_hot_high  divider  cpu_s             931          no row
ff_hot_high  d2s      spread_ps         15.926       d2s_spread missed
ff_hot_high  d2s      cpu_s             498          no row
ff_hot_high  model    bw_n16_mhz        1.6633       bandwidth_n16 met
ff_hot_high  model    pm_n16_deg        53.991       phase_margin_n16 met
ff_hot_high  model    bw_n24_mhz        1.6589       bandwidth_n24 met
ff_hot_high  model    pm_n24_deg        53.944       phase_margin_n24 met
ff_hot_high  model    jitter_ps         42.783       jitter missed
ff_hot_high  model    jitter_ps         42.783       jitter_stretch missed
ff_hot_high  model    cold_lock_us      8.26         cold_lock met
ff_hot_high  model    relock_us         4.42         relock met
ff_hot_high  model    cpu_s             999          no row
ss_low_rc    vco      fmin_mhz          437.93       band_low met
ss_low_rc    vco      fmax_mhz          1117         band_high met
ss_low_rc    vco      overlap_pct       86.917       band_overlap met
ss_low_rc    vco      powerup_diff_pct  0.069935     powerup_tuning met
ss_low_rc    vco      cpu_s             1089         no row
ss_low_rc    pump     mismatch_pct      2.7782       pump_mismatch met
ss_low_rc    pump     deadzone_ps       0            dead_zone met
ss_low_rc    pump     idle_na           -1.2355      pump_idle met
ss_low_rc    pump     cpu_s             17.5773      no row
ss_low_rc    outbuf   duty_pct          51.618       duty_cycle met
ss_low_rc    outbuf   cpu_s             4.07384      no row
ss_low_rc    divider  margin_pct        15           divider_margin missed
ss_low_rc    divider  cpu_s             1096         no row
ss_low_rc    d2s      spread_ps         22.588       d2s_spread missed
ss_low_rc    d2s      cpu_s             492          no row
ss_low_rc    model    bw_n16_mhz        2.266        bandwidth_n16 met
ss_low_rc    model    pm_n16_deg        51.529       phase_margin_n16 met
ss_low_rc    model    bw_n24_mhz        2.1517       bandwidth_n24 met
ss_low_rc    model    pm_n24_deg        52.255       phase_margin_n24 met
ss_low_rc    model    jitter_ps         59.024       jitter missed
ss_low_rc    model    jitter_ps         59.024       jitter_stretch missed
ss_low_rc    model    cold_lock_us      6.73         cold_lock met
ss_low_rc    model    relock_us         8.57         relock missed
ss_low_rc    model    cpu_s             961          no row
ff_high_rc   vco      fmin_mhz          252.72       band_low met
ff_high_rc   vco      fmax_mhz          965.97       band_high met
ff_high_rc   vco      overlap_pct       83.198       band_overlap met
ff_high_rc   vco      powerup_diff_pct  0.18857      powerup_tuning met
ff_high_rc   vco      cpu_s             1110         no row
ff_high_rc   pump     mismatch_pct      3.3796       pump_mismatch met
ff_high_rc   pump     deadzone_ps       0            dead_zone met
ff_high_rc   pump     idle_na           4.4409e-05   pump_idle met
ff_high_rc   pump     cpu_s             17.5121      no row
ff_high_rc   outbuf   duty_pct          51.478       duty_cycle met
ff_high_rc   outbuf   cpu_s             5.37824      no row
ff_high_rc   divider  margin_pct        80           divider_margin met
ff_high_rc   divider  cpu_s             788          no row
ff_high_rc   d2s      spread_ps         17.023       d2s_spread missed
ff_high_rc   d2s      cpu_s             497          no row
ff_high_rc   model    bw_n16_mhz        2.8401       bandwidth_n16 met
ff_high_rc   model    pm_n16_deg        57.178       phase_margin_n16 met
ff_high_rc   model    bw_n24_mhz        2.7281       bandwidth_n24 met
ff_high_rc   model    pm_n24_deg        57.934       phase_margin_n24 met
ff_high_rc   model    jitter_ps         80.989       jitter missed
ff_high_rc   model    jitter_ps         80.989       jitter_stretch missed
ff_high_rc   model    cold_lock_us      8.83         cold_lock met
ff_high_rc   model    relock_us         3.97         relock met
ff_high_rc   model    cpu_s             1328         no row
===========  =======  ================  ===========  =============================

.. crossings end

The table is written by ``make crossings`` (benches/crossings.py, which runs
``signoff sim benches/crossings.toml BENCH --corner CROSSING``) and names the
commit and netlists of its run in its first line. These runs are outside CI.
The runs above were made on commit 3ccb9eb, whose cells and benches are
those of af592ed. The d2s bench at ss_hot_high timed out there while other
runs loaded the machine and was run again on its own, and the table was
then written at af592ed with ``--rerun ss_hot_high.pump``. The run simulates
the extracted vco_core of section 8.

The model bench meets bandwidth_n16, bandwidth_n24, phase_margin_n16 and
phase_margin_n24 at every crossing where it finished: the bandwidth is 1.66
to 2.84 MHz and the phase margin 51.5 to 57.9 degrees. At ss_cold it stopped
in the jitter estimate for N = 24 (the double kick gave +27 % against the
single kicks, where 25 % is allowed), after it had written 1.79 and 1.69 MHz
of bandwidth and 63.4 degrees of phase margin for N = 16 and 24 to its log,
so no loop row is judged there. Its relock misses at ss_low_rc (8.57 us
against 6 us), where the step from N = 17 to 16 ends on band 15 and takes
the range-end count. The jitter rows miss at every crossing, as at every
corner.

The pump and outbuf benches meet their rows at every crossing, and
d2s_spread, which misses at every corner as well, misses at every crossing.
The vco bench meets band_low, band_high and band_overlap at every crossing,
and powerup_tuning everywhere but at ss_cold (0.560 % against 0.5 %). The
divider bench meets divider_margin at the five crossings with typical or
fast transistors. At ss_cold (ss, 1.71 V, -40 °C) the counters do not divide
the fastest ring (band 0 at the top of W, 1235.8 MHz), because the
converters there no longer swing rail to rail (tap 0 from 0.55 to 1.73 V in
the bench's run at that clock), so divider_margin is missed. The counters
divide at 865.1 MHz there, with tap 0 rail to rail, which puts the margin
at -30 %. The band search is not hurt, with little room. The fastest band
that it counts there is band 2, at about 907 MHz at VDD/2 for N = 24 (the
model bench's band table), and the bench's deck for N = 24 run by hand with
the same converter drive divides at 907 MHz (tap 0 from 0.03 to 1.73 V) but
not at 990 MHz (0.26 to 1.73 V). At ss_low_rc the margin is 15 % against 20 %, and at ss_hot_high
ngspice stopped with a time step too small in the deck of N = 24 at the
fastest ring (830.8 MHz), so the row is not measured there. A d2s sample at ss_cold drops a ring edge. None
of these misses is mended, and the crossing row of signoff/pending lists
them. The failures and their reading are kept in the jujumerge design notes,
sections 14 and 20.

10. Random jitter
=================

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the random jitter is an estimate from device noise and the
ring's impulse sensitivity function, never the jitter of a noiseless run.
The model bench makes it at every corner for N = 16 and 24
(benches/jitter.py) and prints the worse channel as jitter_ps.

The ring's impulse sensitivity function comes from one transient of the ring
alone at the channel's band and lock vctrl, with 24 charge kicks of
±1 fC into s0p, three cycles apart and a 24th of a cycle further on each
time. The phase that each kick leaves, read from the tap's crossings against
a fit of the unkicked drift, gives Γ = -2π·Δt/T·q_max/Δq, and two kicks of
twice the charge check that the response is linear. The six stage nodes are
taken to share that function, shifted by their phase, which the extracted
core meets only roughly. Device noise comes from ``.noise`` (without KLU)
with the six stage nodes held at ten points of the cycle, split by device
and into thermal and flicker parts. The ring's thermal noise is weighted by
the function and its flicker by its mean. The noise of vcobias and the bias
cell reaches the ring through vbn and vbp, and is weighted by the ring's
measured sensitivities to them. The pump's current noise (from ``.noise``
with both steering pairs on, for the measured overlap), the filter
resistor, the edges of the divider, merge and detector (kT/C estimates) and
a reference of -150 dBc/Hz then go through the model's loop transfer, and
the single-sideband phase noise is integrated from 10 kHz to 50 MHz.

The table below gives the estimate by source at each corner for the worse of
N = 16 and 24, from the model bench at tt, ss and ff on the tree of commit
3ccb9eb, the runs of section 4 (model estimate, with vco_core extracted and
every other cell schematic).

============================  ======  ======  ======
Source (ps rms)               tt      ss      ff
============================  ======  ======  ======
Ring thermal                  14.4    20.4    10.5
Ring flicker                  3.0     1.5     3.4
Control path                  67.2    68.6    66.4
Pump and pfd                  0.6     0.9     0.5
Filter resistor               1.0     1.3     0.9
Divider, merge and reference  0.4     0.5     0.3
Total                         68.8    71.6    67.4
Worst channel                 N = 16  N = 16  N = 16
============================  ======  ======  ======

doc/plots/phase_noise.png shows the phase noise by source at tt for N = 16
and 24, from the model bench of the CI run of commit 60ad030, on the ring
of the earlier 0.305 VDD swing, whose tt estimate was 66.8 ps. It was not
redrawn for the present swing.

.. image:: plots/phase_noise.png

The control path is the noise of vcobias on vbp, to which the ring is 2.6
to 15 times more sensitive than to vbn over tt, ss and ff, and it is most
of the figure. The
ring's own thermal noise alone is about the size of the whole limit. Row
jitter is unmet and stands on signoff/pending. Two reworks of vcobias, a
whole-stage replica with larger mirrors and then filtered band-current
mirror gates and vref, brought the tt estimate at N = 16 from 66.8 to 50.0
and 39.3 ps and did not land (jujumerge design notes, section 15.1).

11. Spur cost of merging against a plain divide-by-N
====================================================

The merged feedback lets the detector compare at 100 MHz. A plain
divide-by-N with the same channels divides the reference by 3 and has one
counter dividing by N, so its detector compares at 33.3 MHz. With the same
pump, filter and ring its open-loop gain is Icp·Kvco·Z(s)/(2π·N·s), a third
of the merged loop's, and its detector delay is half of a 30 ns period
rather than of 10 ns.

Both loops carry a reference spur from the detector's reset overlap and the
pump's up and dn mismatch. In lock both sides run for the overlap and clear
together, and the side with the smaller current runs ahead by
overlap·ΔI/min(I_up, I_dn), with ΔI the difference of the two currents, so
that each compare period holds no net charge. This pair of pulses puts a
current at the compare rate into the filter, and its ripple
frequency-modulates the ring as for the merge sideband of section 4
(β = Kvco·V/f_m, each sideband 20·log10(β/2) dBc).
The merged loop's spur lies at 100 MHz, while the plain loop's lies at
33.3 MHz, where the merged loop has its spacing sideband. The difference at
33.3 MHz is therefore the spur cost of merging.

The merge bench makes the comparison at each nominal corner for N = 22, 23
and 24, the channels of its sideband row (model/spur.py). It takes the pump
currents at each channel's code and lock vctrl, the filter's R, C1 and C2
and the ring's gain from the sideband's own runs, and adds the detector
overlap at zero offset from the detector deck of the blocks
(benches/blocks.py). Neither loop here includes the ring's control lag,
which the merge bench does not measure, so the margins read higher than
those of section 4 and only their difference between the loops is meant.
A mismatch sample skips the comparison, and the bench prints it as notes
only, so no figure or row changes.

The tables below are written by doc/spurs.py from the merge bench logs of
a sign-off run, one table for each corner.

.. spurs begin: written by doc/spurs.py, do not edit

The table below gives the model's figures on the blocks that the merge bench
simulated at tt in the CI run of commit af592ed on a clean clone (extracted
vco_core, schematic elsewhere). The detector overlap was 137.1 ps, and the
comparison took 19.4 s of CPU.

==  ===============  ===============  ===========  ================  ========  ===================  ===================
N   Pump up, dn      Merged sideband  Merged spur  Divide-by-N spur  Cost      Bandwidth            Phase margin
                     33.3 MHz         100.0 MHz    33.3 MHz          33.3 MHz  merged, divide-by-N  merged, divide-by-N
==  ===============  ===============  ===========  ================  ========  ===================  ===================
22  32.74, 32.90 uA  -83.9 dBc        -134.1 dBc   -134.6 dBc        50.7 dB   1.940, 0.798 MHz     65.8°, 50.2°
23  32.79, 32.87 uA  -80.8 dBc        -139.9 dBc   -140.3 dBc        59.5 dB   1.965, 0.806 MHz     65.9°, 50.4°
24  32.81, 32.86 uA  -92.1 dBc        -143.7 dBc   -144.1 dBc        52.0 dB   1.969, 0.807 MHz     65.9°, 50.5°
==  ===============  ===============  ===========  ================  ========  ===================  ===================

The table below gives the model's figures on the blocks that the merge bench
simulated at ss in the CI run of commit af592ed on a clean clone (extracted
vco_core, schematic elsewhere). The detector overlap was 171.9 ps, and the
comparison took 11.9 s of CPU.

==  ===============  ===============  ===========  ================  ========  ===================  ===================
N   Pump up, dn      Merged sideband  Merged spur  Divide-by-N spur  Cost      Bandwidth            Phase margin
                     33.3 MHz         100.0 MHz    33.3 MHz          33.3 MHz  merged, divide-by-N  merged, divide-by-N
==  ===============  ===============  ===========  ================  ========  ===================  ===================
22  26.14, 26.24 uA  -84.2 dBc        -135.8 dBc   -136.0 dBc        51.8 dB   1.800, 0.701 MHz     67.2°, 54.7°
23  26.00, 26.23 uA  -83.0 dBc        -128.3 dBc   -128.5 dBc        45.5 dB   1.748, 0.686 MHz     67.2°, 54.3°
24  25.87, 26.22 uA  -87.9 dBc        -123.9 dBc   -124.1 dBc        36.2 dB   1.783, 0.696 MHz     67.2°, 54.5°
==  ===============  ===============  ===========  ================  ========  ===================  ===================

The table below gives the model's figures on the blocks that the merge bench
simulated at ff in the CI run of commit af592ed on a clean clone (extracted
vco_core, schematic elsewhere). The detector overlap was 109.9 ps, and the
comparison took 19.1 s of CPU.

==  ===============  ===============  ===========  ================  ========  ===================  ===================
N   Pump up, dn      Merged sideband  Merged spur  Divide-by-N spur  Cost      Bandwidth            Phase margin
                     33.3 MHz         100.0 MHz    33.3 MHz          33.3 MHz  merged, divide-by-N  merged, divide-by-N
==  ===============  ===============  ===========  ================  ========  ===================  ===================
22  40.62, 41.42 uA  -82.2 dBc        -122.8 dBc   -123.5 dBc        41.3 dB   2.092, 0.909 MHz     63.4°, 45.2°
23  40.66, 41.34 uA  -81.8 dBc        -123.6 dBc   -124.3 dBc        42.5 dB   2.156, 0.930 MHz     63.6°, 45.7°
24  40.67, 41.34 uA  -84.5 dBc        -123.4 dBc   -124.1 dBc        39.7 dB   2.151, 0.929 MHz     63.6°, 45.6°
==  ===============  ===============  ===========  ================  ========  ===================  ===================

.. spurs end

In the run above the merge sideband at 33.3 MHz lies 49.8 to 61.0 dB above
the plain divide-by-N's reference spur at the same offset at tt, 34.0 to
45.0 dB at ss and 41.9 to 43.3 dB at ff, and that is the spur cost of
merging. The figures of the rest of this paragraph are those at tt. The pump's up and dn currents differ by only 0.07
to 0.19 uA (0.2 to 0.6 %) at the lock points, so both reference spurs lie
between -131 and -141 dBc. In the model the spur grows in proportion to the
mismatch, and a mismatch ten times larger would still leave a cost of about
30 dB or more. The merged loop's own reference spur moves to 100 MHz at
nearly the same level (0.4 dB higher), because the current of the pulse pair
grows as the square of the compare rate while the filter, nearly C2 alone at
these offsets, and the FM index each fall as its inverse. The plain loop has
0.40 times the bandwidth and 14 to 15 degrees less margin, mostly because a
third of the gain brings its crossover nearer the filter's zero at 0.36 MHz.
Its bandwidth would take three times the pump current to restore, code 39,
beyond the 31 of the 5-bit DAC. The detector deck takes most of the
comparison's CPU time, 10 to 11 s a corner.
