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
cpump      129      5-bit steering pump, 2.5 uA steps, lvt        in the line above
                    follower on the idle node, preset to VDD/3,
                    VDD/2 or 2 VDD/3 through 250 Ohm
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
N. The model bench (``benches/loop.py --mode model``) measures the blocks at
its corner, fits the edge-by-edge model and gives the closed-loop -3 dB
bandwidth and the phase margin. The table below is from the CI run of commit
b3ae1e8 on a clean clone (model fitted to the schematic).

======  ===========  ===========  ==========  ==========
Corner  Bandwidth    Bandwidth    Margin      Margin
        N = 16       N = 24       N = 16      N = 24
======  ===========  ===========  ==========  ==========
tt      2.26 MHz     2.23 MHz     56.7°       56.8°
ss      2.15 MHz     1.91 MHz     56.0°       56.8°
ff      2.58 MHz     2.44 MHz     56.2°       56.2°
======  ===========  ===========  ==========  ==========

The lock times (cold_lock_us, relock_us) are not printed by the model bench
yet. In development runs of the controller around the model, a relock between
two channels in band 0 or band 15 runs the full search and misses the 6 us
limit, so both rows stand on signoff/pending.

5. Closed-loop runs
===================

The loop bench runs in the two-run form at every corner. The settling run has
the ring and the dividers behavioural (model/behave), fitted by the same
script to the transistor ring as it runs in the macro and to the transistor
divider at that corner. It starts from the pump's preset at VDD/2 on both
filter nodes, with the band that the plan's search picks and at least 1 ns of
phase error, and gives lock_ps. The whole macro then runs on transistors at
N = 23 (taps 0, 2, 1), started in lock, takes a 1 ns reference phase step and
gives the static phase error as the mean over the three merge phases and the
response that the model is compared with. The power figure comes from ten
cycles at N = 24 on transistors, started in lock, with 100 fF on clk_out.

The table below is from the CI run of commit b3ae1e8 on a clean clone.

======  ==========  ============  ===========  ==========
Corner  lock_ps     Phase error   Model error  Power
======  ==========  ============  ===========  ==========
tt      0.83 ps     23.8 ps       15.7 %       3.64 mW
ss      1.53 ps     -15.6 ps      27.3 %       3.22 mW
ff      0.0001 ps   23.1 ps       13.0 %       4.44 mW
======  ==========  ============  ===========  ==========

The power row is judged at tt only. The model error at ss misses the 20 %
limit and stands on signoff/pending.
The whole transistor settling run at tt from the preset is the make target
``settle-whole``; it has not been rerun since the two-run form landed. The
CI run took 2107 s of wall time on 8 cores. The CPU time of each bench in
that run is given in the table below, as printed in its log (the command
benches print their own CPU seconds, the decks print ngspice's analysis
time). The pump bench of that commit printed neither, and the pump with
preset levels that followed prints its analysis times.

==========================  =======  =======  =======
Bench                       tt       ss       ff
==========================  =======  =======  =======
vco (analysis time)         220 s    215 s    246 s
outbuf (analysis time)      3.5 s    3.6 s    3.5 s
divider                     432 s    509 s    483 s
merge, nominal              499 s    426 s    546 s
merge, 30 mismatch samples           7470 s
model                       108 s    98 s     163 s
loop                        1118 s   1011 s   1936 s
logic (no corner)           16 s
==========================  =======  =======  =======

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

After the search the counters are held for two cycles, the preset is
released and the pump enabled, and on the next edge the counters restart
with the pfd released. The pfd is armed before the first feedback edge, so
that edge is paired with the next reference edge. A write of N while
calibrated stops the pump, clears the pfd, holds the counters for four
cycles while the codes change, and presets vctrl to VDD/2. It then counts
the present band over 32 cycles and moves one band at a time, at most twice,
until two counts bracket the target, and takes the nearer. When two moves do
not bracket the target, or the next move would pass band 0 or 15, the full
search runs before the pump is enabled. A relock at a range end (a channel
locked above or below W's middle in band 0 or 15) therefore takes the full
search.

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
f_out (section 4), so every entry is 14 today.

=====  ====  ====  ==  ==  ===
N      sel1  sel2  k1  k2  icp
=====  ====  ====  ==  ==  ===
16     1     2     5   10  14
17     2     1     5   11  14
18     0     0     6   12  14
19     1     2     6   12  14
20     2     1     6   13  14
21     0     0     7   14  14
22     1     2     7   14  14
23     2     1     7   15  14
24     0     0     8   16  14
=====  ====  ====  ==  ==  ===

6.5 Verification
----------------

The logic bench (tb/logic.py, ``signoff sim signoff/jujumerge.toml logic``)
runs the reset test in Icarus and seventeen cocotb cases on Icarus. In each
case the controller drives the edge-by-edge loop model (model/pll.py) as its
plant, with the ring's band table from the vco bench at tt on the schematic
(tb/bands_tt.csv), the pump at code 14 with a 150 ps overlap, the filter as
drawn and an assumed divider latency of N + 3 VCO cycles. The figures are
therefore from the model, not from transistors. A monitor checks in every
cycle that sel, k and icp follow N, that the codes change only while the
counters are held, that the pump is never enabled with the preset on, and
that lock never stands with cal_fail or with the pump off. Every lock is
checked for the target N, for a ring within 0.2 % of the channel and for a
mean phase error under 150 ps over 32 cycles.

The cases and their results in the run of commit 891333b are given in the
table below. The cycles count reference cycles from the write of N, to the
pump's enable and to the lock flag, which needs two windows after the loop
settles.

==========================  ==================================================  ======
Case                        What it checks and what it gave                     Result
==========================  ==================================================  ======
cold_lock_n16               band 10, lock flag after 904 cycles                 pass
cold_lock_n20               band 5, lock flag after 767 cycles                  pass
cold_lock_n24               band 2, lock flag after 769 cycles                  pass
relock_start16_target17     bands 10 to 8 with no search, pump after 165,       pass
                            lock after 438 cycles
relock_start17_target16     bands 8 to 10 with no search, pump after 163,       pass
                            lock after 574 cycles
relock_start23_target24     band 3 to 2, pump after 114, lock after 388         pass
relock_start24_target23     bands 2 and 3 counted, band 2 kept, pump after      pass
                            115, lock after 390
write_16_to_24              full search before the pump (612 cycles), lock      pass
                            after 886
ring_too_slow_fails         ring at 0.65 of tt: cal_fail, never lock or pump    pass
range_end_locks             ring at 0.8 of tt: band 0 counted at 2 VDD/3, lock  pass
                            at vctrl 1.04 V
relock_at_range_end         ring at 0.8 of tt, 23 to 24 on band 0: full search  pass
                            (pump after 619 cycles), lock after 1029
fb_stopped_in_search        cal_fail with no hang, then lock once fb returns    pass
fb_stopped_in_lock          loss of lock, then with AUTO_RELOCK a search that   pass
                            ends in cal_fail
invalid_n_refused           N = 0, 15, 25, 31 set ERROR and change nothing      pass
write_in_search             a write of 24 during the search at 16 locks at 24   pass
search_command              SEARCH clears lock and runs the search              pass
reset_in_search             reset values in reset, idle after it, then lock     pass
==========================  ==================================================  ======

The bench's figures in that run are given in the table below, with the
synthesis of the same commit. Yosys (read_slang, ``synth``, flattened generic
cells) synthesises the controller with no latch, no loop and no front-end
warning, and the unit tests repeat that synthesis.

==========================  =====
Figure                      Value
==========================  =====
failures                    0
cases                       17
reset_unknown_bits          0
CPU time of the bench       16 s
Synthesised cells           899
Flops                       122
Latches and loops           0
==========================  =====

A relock between channels that lie in band 0 above the middle of W (or in
band 15 below it) runs the full search, because the relock count at VDD/2
misses toward the range end. With the ring at 0.8 of tt this put the pump's
enable 6.2 us after the write, against 1.1 to 1.7 us for the other one-step
relocks. At ss the channels N = 23 and 24 lie there (section 3), so the
model bench's relock row must be read at ss with this in mind.

The planted logic fault (tests/faults/relock_wrong_way.patch) turns the
relock's band move the wrong way. Applied to a copy and run through the logic
bench (``signoff sim signoff/jujumerge.toml logic``), it gave 4 failures of
17 cases, and sign-off lists it as a fault that row logic_failures must catch.
The kit's OpenROAD flow and the timing at slow and fast corners are not run
yet and stand on signoff/pending.
