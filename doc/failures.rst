======================
jujumerge design notes
======================

Each design failure met on the way is kept here with its cause and fix.

1. Behavioural stand-ins
========================

1.1 Divider model off by whole cycles
-------------------------------------
The first behavioural divider put one counter a cycle early and added a
glitch after every merged edge. The d_cosim bridge adds 1 ns to every
output unless its delay is set, and the adc bridges default to 1 ns as well,
so each gate opened a nanosecond late while its tap was high. All bridge
delays are now set to 1 ps.

1.2 Two Icarus models in one run
--------------------------------
With the detector and the divider both in Icarus, ngspice stopped at
"This VVP simulation has already run and can not be reused". Only one VVP
simulation can be loaded in one ngspice process, so the behavioural
detector is built of XSPICE gates.

1.3 Bus nets in XSPICE instances
--------------------------------
XSPICE reads a bracket in a node name as a vector, so n[4] in an a-device
line is refused. The behavioural divider reads each bus bit through a 1 Ohm
resistor onto a local net.

2. Clock converters
===================

2.1 Delay mismatch of the first d2s
-----------------------------------
The first d2s, an NMOS pair into a PMOS mirror, had 26 ps of 3-sigma delay
mismatch. The narrow L = 0.15 um NMOS of the kit mismatch badly (26 mV of
sigma Vt at W = 1 um against 8.5 mV at L = 0.3 um), and the mirror adds about
as much again. Resizing, degeneration and a resistor-loaded preamplifier all
stayed above 8 ps sigma, so the converter became an AC-coupled inverter
biased at its own threshold.

2.2 Model bins refused by ngspice
---------------------------------
Some multi-finger devices (W = 8 um, nf = 4, L = 2 um and W = 6 um, nf = 3,
L = 0.15 um) select a model bin by total width whose parameters go negative
in ngspice (Dsub, Eta0), and the run stops. Such devices are drawn as
repeated units with mult instead of fingers.

2.3 Latch in the cross-coupled converter
----------------------------------------
Cross-coupled inverters between the two halves of the converter latched and
gave an irregular or stuck output. They were removed.

2.4 Converter loading the ring
------------------------------
The second cut loaded each ring node with 42 to 87 uS, because its feedback
resistor looked about ten times smaller at the gate. The ring swing halved
and the ring stopped at ss. An R-C-R low-pass in the feedback brought the
load to 12 to 14 uS and the swing back to 0.28 V.

2.5 Replica bias of the converter
---------------------------------
Biasing the converter inputs from a separate replica inverter gave 40 to 73 %
duty over corners at small swing. The self-bias was kept.

2.6 Unequal input capacitance
-----------------------------
At small swing the two inputs of the converter differed (2.9 against
3.65 fF), because only the inn half drove the output inverter. The inp half
now carries an equal dummy load.

2.7 Dropped device multipliers in scratch decks
-----------------------------------------------
Runs outside the sign-off first gave ring frequencies far from the vco
bench, because ngspice drops m= on the kit's subcircuit devices unless
ngbehavior is hsa. The command benches now write the same .spiceinit as the
sign-off into their run folder.

3. Bias, detector and pump
==========================

3.1 Bias without an operating point at ss
-----------------------------------------
The bias cell found no operating point at ss, because the kit's NMOS at
W = 0.42 um and L = 20 um gives milliamperes there. Its length is now 15 um.

3.2 Bias current while disabled
-------------------------------
With en low the bias drew 4.9 uA, because the wells of the amplifier pair
were tied to its sources and the drain-to-well diode turned on. The wells
are tied to vdd.

3.3 Up current halved at ss and -40 C
-------------------------------------
A PMOS-only gate switch could not pass the low PMOS reference (0.46 V) of
the pump. The gate switches are transmission gates.

3.4 Idle follower low at the top of W
-------------------------------------
The unity-gain follower of the idle node sat 40 mV low at 1.2 V, because its
PMOS mirror load pushed the input pair into triode. The load is lvt.

3.5 Overlap too long
--------------------
A NAND and a delay in the reset path gave 310 ps of overlap. One OAI gate
fed from the hold nodes now resets both flops, sized to centre the overlap
in 100 to 200 ps.

3.6 Charge at zero phase offset
-------------------------------
At zero offset the pump delivered -2.3 fC, about 30 ps of phase, because
both steering switches were off at the crossing. The final drivers are
skewed so the PMOS pair crosses low and the NMOS pair high. The offset is
now 2 ps at tt.

3.7 Up ended on the falling reference edge
------------------------------------------
The hold stage was a static NAND, so up fell with ref. It is a dynamic hold
with weak keepers.

3.8 Detector between states at power-up
---------------------------------------
The operating point of the dynamic detector sat between states. The pump
bench pulses rst at the start, as the controller does.

3.9 Current droop with up held
------------------------------
With up held high the follower could not source the full dn current, so the
idle node collapsed and disturbed the bias for 45 ns. The follower tail
went from 20 to 40 uA, and the bench measures the currents from the extra
charge of a 2 ns phase offset, so the fixed overlap cancels.

3.10 Preset error
-----------------
The preset first left vctrl 62 mV from VDD/2. The divider units are now
500 Ohm with matched switch resistance, and the error is under 9 mV.

3.11 Overlap at ss and -40 C
----------------------------
The overlap reached 213 ps at ss and -40 C and was retuned to 189 ps.

3.12 Overlap short at ff
------------------------
With the reference 1 ns ahead, the overlap fell to 95.6 ps at ff, below the
100 ps floor. The reset pull-up was one series stack with hold_r at the
supply end, so the overlap depended on which input came last (95.6 to
108.4 ps at ff, 140.4 to 167.7 ps at ss). The pull-up is now two mirrored
stacks of 2 um devices, and the later input always switches one inner and
one outer device. The overlap is 108.6 to 114.4 ps at ff and 166.1 to
171.9 ps at ss over the three offsets of the model bench, and 120.7 and
183.6 ps in the pump bench at code 31.

4. Counters, enable generator and merge
=======================================

4.1 First counter period short by eight
---------------------------------------
The first period after release was N - 8, because the clock of the last 2/3
cell sits high during reset and its stored modulus took its value at the
release itself. One NMOS now holds that cell's first stage low in reset.

4.2 Output glitch at every clock edge
-------------------------------------
A TSPC output that is high on two edges in a row dips at the clock edge, and
the stored complement of the modulus was high almost all the time. The
modulus is stored true, so it is never high on two edges running.

4.3 Skew between select inputs
------------------------------
clksel had 4.1 ps of input-position skew, because branch 0's switch gate came
from a NOR while branches 1 and 2 took the select port directly, so the clock
coupled into their gates differently. Every branch now has the same NOR and
inverter decode, and the skew is 0.1 ps.

4.4 Run released at start
-------------------------
The hand-over flops held a stale 1 from before start, so the sticky latch set
at once and stopped the clocks. The hand-over flops are reset, and start must
stay low for at least three tap-0 cycles.

4.5 Slow gated clocks at ss
---------------------------
At ss and 1.5 GHz the gated clocks passed transmission-gate muxes that loaded
the NAND outputs, so their edges came 0.38 cycle late and one hand-over clock
never reached full swing. The clocks are picked by two NAND levels straight
from the taps, with the enable folded into the decode.

4.6 k select missing the retime edge
------------------------------------
At ss and 1.5 GHz the select of chain stage k missed the retime edge. Stage
k - 1 is read into a launch flop on tap 0, so the select has a whole cycle.
For run2 at 1.65 GHz this was still short, so each parity of k2 has its own
launch flop and the parity is chosen inside the retime hop.

4.7 Bouncing chain stage
------------------------
A settled stage of the chain bounced from 0 to 1, because the dynamic outputs
float while tap 0 is low and charge flowed back from the select network.
Every stage that the select reads is buffered.

4.8 Late run2
-------------
run2 came about 60 ps after the other runs, because the clock-enable load sat
on its latch. The enable comes from a separate small inverter.

4.9 Hand-over too slow for the twisted-ring engen at ff
-------------------------------------------------------
The first cut of the 251-MOSFET engen (a twisted ring of TSPC flops that
counts tap-0 cycles, with transmission-gate clock selects for the retime and
hand-over flops) released every run on the planned edge at tt and 800 MHz.
At ff and 1.8 GHz, 1.375 times the fastest ring, run2 rose 11 ps before the
counter's capture edge and missed it at N = 18, 21 and 24. The path ran
through the gated-clock inverter, two select gates, the flop's output stage
and a latch of two gates, 385 ps in all. The gated-clock inverters were
enlarged, and the sticky run latch is now set straight from the flop's
precharged stage, so the output stage and one gate leave the path. The
release now comes 0.22 to 0.29 cycle ahead of the capture edge at ff and
1.8 GHz and at ss and 1.22 GHz (scratch deck of engen alone with ideal
three-phase clocks).

4.10 Runs released at start by stale retime flops
-------------------------------------------------
With start rising less than one tap-0 cycle after the clocks began, run1 and
run2 were set at start, because the retime flops carry no reset and the
hand-over flops sampled their state from before the clocks ran. Each
hand-over flop is now held until the run before it is set (hand-over 1 by
run0, hand-over 2 by run1), by which time its retime flop has been clocked
since start. The count itself still needs one tap-0 cycle with start low.

4.11 Count select late at ss above 1.4 GHz
-----------------------------------------
The divider bench at ss passes at 1228 MHz and fails at 1396 MHz (1.5625
times the fastest ring), where N = 24 lands one cycle late. The select of
count stage 6 settles 0.21 cycle before the retime edge, and retime 2, whose
first stage carries the reset cut, glitches and resolves to the old value.
With wider select gates and stronger stage outputs retime 2 captured on
time, but the stronger outputs dipped below mid-supply at every clock edge
(the dip of 4.2), and with that fixed the miss moved to run1 in a scratch deck
at the same clock, so the change was not kept.
The margin at ss stays 37.5 %, above the 20 % of the specification.

4.12 Count select late at 1.375 times the ring
----------------------------------------------
The first cut of the new engen (249 MOSFETs, a twisted ring of
nine TSPC flops on tap 2 with output stages of two 0.52 um NMOS in series and
stage two of every flop discharging through one of two shared clock feet)
divided right at every corner at the ring's own clock, but the divider bench
gave a margin of 18.75 % at tt (N = 17 missed at 1554.6 MHz) and 0 % at ss
(N = 16 missed at 1270.1 MHz and N = 24 at 1096.9 MHz). In a scratch run of
the ss deck at 1270.1 MHz the falling ring stage reached the retime flop of
run2 through three select levels 437 ps after its tap-2 edge, 52 ps ahead of
the tap-1 edge, and the flop missed it. The weak output stage charged the
select chain, and the shared feet slowed every stage two. With its own clock
foot for each ring flop and an output stage of 1.26 um PMOS and two 0.84 um
NMOS, ss still missed N = 17 at 1270.1 MHz. count1 fell 87 ps before the
tap-1 edge, and stage one of retime 1, two 0.84 um PMOS in series, did not
rise in time. The retime and hand-over flops now have 1.26 um PMOS in stage
one, and tap 1 reaches the retime flops and hand-over 0 through a closed
transmission gate, as the hand-over clocks pass their selects, so that every
count select gets the same time.

4.13 Two-finger devices refused at ff
-------------------------------------
The 5.04 um nfet of the tap-2 clock inverter, drawn as two fingers, selected
a model bin whose u0 and Pclm go negative at ff and -40 C, and ngspice stopped
before the operating point. Every engen device is one finger.

4.14 Operating point of mismatch samples
----------------------------------------
With the 254-MOSFET cell of commit 9026047, the channel deck of mismatch
samples 1 and 2 of the merge bench at ss found no operating point. gmin and
source stepping failed, and the transient op was still running on the first
channel after 16 and 8 minutes of CPU. The precharged stage of each retime
flop was held only by its clock and its cut, so it floated whenever gated
tap 1 sat high. An op-only copy of the first channel of sample 2, without
the ring's start split, found its operating point in under 100 s with a
0.42 um reset pull-up on the retime flops' precharged stage, and also with
such pull-ups on the five even ring flops instead, while the same copy with
the 512-MOSFET engen was still in its transient op after 5 minutes and was
stopped. The retime flops carry the pull-up from commit b33cfd0, and engen
has 256 MOSFETs. With it, samples 1, 3, 4 and 6 to 9 found every operating
point and placed every counter, but the transient decks of samples 2 and 5
still did not converge (section 12.9). The even ring flops' precharged stages still float at DC
while tap 2 is high, because the count has no room for their pull-ups.

5. Ring oscillator
==================

5.1 PMOS drain and source swapped
---------------------------------
A placement slip put the drain and source pins of the load PMOS the wrong
way round. The netlist showed it and the pin positions were corrected.

5.2 Kit model bins refused at some corners
------------------------------------------
Some nfet geometries at L = 0.15 um with nf = 4 or 8, and the pfet at
W = 0.42 um and L = 20 um, stop ngspice at some corners with negative u0 and
Pclm. The switches are repeated units, and every geometry was scanned at
five corner and temperature points.

5.3 Open bank plates pumped below vss
-------------------------------------
At ss the open bottom plates of the band bank were pumped 0.35 V below vss
until the junction clamped them. A strong pull-up added loss, a long one
added about 50 fF of gate capacitance on each plate, and a res_xhigh_po
bias gained only 4 %. The plates now bias themselves with no pull-up, and
band 0 is limited by the off-state capacitance of the bank.

5.4 Ring stopped at ss
----------------------
With the loads too strong and the converter's loss, the loop gain of the
ring was too low and it stopped at ss. The input pair was doubled and the
loads cut from 15 to 9 um.

5.5 Too little tuning in band 0 at ss
-------------------------------------
Band 0 tuned only 1.16 times over W at ss, against 1.22 needed. The share of
the V-to-I in the tail current was raised.

5.6 Slow bands without a frequency
----------------------------------
The slowest bands gave no frequency, because the window was too short and a
check refused a crossing at 9.997 ns against a 10 ns start. The window is
40 ns and the check starts at 9 ns.

5.7 vctrl amplifier low at the bottom of W
------------------------------------------
At 125 C, 1.71 V and fast devices the V-to-I amplifier lost 61 mV at the
bottom of W. Its lvt output PMOS is narrower.

5.8 Current with en low
-----------------------
With en low, 24 uA still flowed backwards through the PMOS pair of the
V-to-I. A switch now opens its mirror.

5.9 Band plates with no DC path
-------------------------------
With a band switch off, the MIM bottom plate had no DC path. After a power-up
ramp the plates sat at 1.3 to 1.6 V, against about 0 V from the operating
point, and band 0 at tt and 1.2 V ran 2.7 % faster after power-up (1131.9
against 1101.9 MHz), so a band found by the search could move afterwards. A
PMOS from each plate to vdd, gated by the band bit at about 1 MOhm, needs L of
20 um or more, and its inverted channel then loads an idle unit like 6.6 fF at
800 MHz against 0.7 fF with the plate open, which nearly switches the unit on.
Each unit now has a minimum-length PMOS to vdd whose gate is held near
threshold by a diode of four hold units, fed from vbn. It sources 0.24 to 1.1
uA into a plate at vss, brings a released plate within 0.1 % of its settled
tuning in 160 ns at ss, and adds 0.1 to 0.3 fF to an idle unit at 800 MHz.
Against plates held through an ideal 1 GOhm, band 0 at 1.2 V loses 0.6 % at ss
and 1.0 % at ff. The idle plates rest less than 0.1 V below vdd, where the
ring's peaks turn the hold back on.

5.10 Tuning read before the ring settled
----------------------------------------
The vco bench read six periods from 10 ns after the kick, while the
converters' self-bias and the band plates were still moving. At ss band 0
read 905.8 MHz at 1.2 V against 923.5 MHz settled, 2 % low. The bench now
reads three periods from 30 ns, within 0.2 % of the settled frequency at ss.
It reads them on the crossings of the ring's stage nodes s0p and s0n rather
than on tap 0, as every bench that gives a ring frequency does, so that a
converter still biasing up cannot move the figure (section 14.1).

5.11 Start kick lost in the power-up ramp
-----------------------------------------
The initial condition that kicks the ring is spent while the supply is still
at 0 V, so after a power-up ramp the ring starts by itself, 140 ns after the
ramp at tt and 200 ns at ss, and its frequency settles some 60 ns later. The
bench reads the power-up point 0.5 us after the ramp, the start-up time of
the cold lock.

6. Closed loop
==============

6.1 Settling run too long for CI
--------------------------------
A 50 ns window of the whole macro took 136 to 148 s at tt on a loaded
machine (about 1,500 MOSFETs, five Newton iterations a step), and the first
settling run from a plain phase step needed 150 cycles or more, because the
filter's slow mode (near the zero at 0.36 MHz) leaves a tail of tens of
picoseconds after 1.2 us. The averaged loop equations now give the preset of
vctrl and vc1 that leaves the slow mode out of the step, and the step is
1.1 ns, so 120 cycles settle with margin. The behavioural loop settles
without overshoot by 0.6 us from such a start.

6.2 Ring frequency in the macro off its calibration
---------------------------------------------------
The ten-cycle run first drifted 10 to 30 ps a cycle although it was started
in lock. The calibration measured the ring 12 ns after start and with a
20 ps step limit, while the converters' self-bias was still settling and
the macro ran at 40 ps. The ring's frequency moves by 0.1 to 0.5 % with the
step limit, and keeps drifting by about 0.05 % per 100 ns at ss. The
calibration now uses the macro's step limit and measures from 40 ns, and
the counters start at 40 ns.

6.3 Pump start-up transient
---------------------------
Enabling the pump together with the detector's release pulled vctrl down by
about 1.7 mV over 60 ns. The pump is now enabled with the dividers, while
the detector is still held in reset.

6.4 Correction check fooled by drift
------------------------------------
The ten-cycle run first required vctrl to rise because the feedback started
late, but the ring's drift carried the feedback early within a few cycles,
and vctrl then rightly fell. The check now compares the sign of the vctrl
move with the sign of the mean phase error over the ten cycles.

6.5 Lock spread at tt over the limit
------------------------------------
In the CI rehearsal of commit 6fb641e the whole transistor macro locked at
tt, but the spread of the three-edge mean over the last 30 of 120 cycles was
13.7 ps against 10 ps. The mean was still moving 0.3 ps a cycle toward
-50 ps, so the loop had not finished settling. The pump's enable transient
and a 0.1 % difference between the ring alone and the ring in the macro
excite the slow mode that the filter preset leaves out, and the error first
grew from 1.1 to 1.38 ns. A trim of vctrl from the macro's first feedback
interval was tried on the behavioural loop and made its spread worse
(19.5 ps against 6.1 ps), because the stand-in's frequency in the macro
moves with the simulator's step pattern. It was not kept. The row stands on
signoff/pending as a first attempt.

6.6 Wire loads counted twice on the divider's ports
---------------------------------------------------
The divider level puts its 10 fF estimate on its own ports (tap0 to tap2,
start, fb and the code nets), and the macro and the merge and divider benches
put 10 fF on tap0 to tap2 and fb again, so those nets carry 20 fF where the
rule gives 10 fF. The vco level caps only its inner nets, which is the rule
the divider level should follow as well: a net belongs to the level that
joins its two blocks. The fix (drop the port capacitors from the divider
level) changes the figures of the merge, divider and loop benches, and had
not been run through CI when this was found, so it stands on
signoff/pending.

7. Loop model
=============

7.1 A two-point AC sweep gives one point
----------------------------------------
The filter deck first took R, C1 and C2 from one sweep, ``ac lin 2`` from
100 kHz to 1 MHz, and stopped on "indexing a scalar". In ngspice 45 a linear
sweep of two points returns a single row at the start frequency, while three
points or ``ac dec`` return them all. The deck now runs one single-point
analysis for each frequency and reads each as a scalar.

8. Controller
=============

8.1 Dead feedback ended the search on band 1
--------------------------------------------
With fb stopped during the search every count read 0, and the final count
compared band 0 with band 1 at equal distance from the target. The tie went
to the last trial, band 1, which is no range end, so the range-end count was
skipped and the pump was enabled with no feedback instead of setting
cal_fail. A tie now goes to the band on the target's side (the faster band
when both counts are low), so dead feedback ends on band 0, misses at the
top of W and sets cal_fail.

8.2 First feedback edge paired with the wrong reference edge
------------------------------------------------------------
The first restart released the pfd one cycle after the counters restarted.
The first feedback edge after a restart comes about one period plus the
divider's latency after the start edge, so the detector, armed after the
reference edge that this feedback edge belongs to, would have paired it with
the following one and started the loop with the error of the wrong sign.
The pfd is now released on the restart edge itself, and the pump is enabled
one cycle earlier with the detector still cleared, which also keeps the
pump's enable transient (6.3) out of the first comparison.

8.3 Relock check blind to the divide ratio
------------------------------------------
The relock cases first checked only the lock flag and that the band could
reach the new channel. A controller that never loaded the new N passed four
of the five, because a band reaches neighbouring channels and the loop locks
at the old N. Every lock case now also checks that n equals the target and
that the ring, at the plant's vctrl, runs within 0.2 % of the channel.

8.4 Latches reported as loops
-----------------------------
Yosys's read_slang turns an incomplete combinational assignment into a
combinational loop rather than a latch cell, so a count of latch cells alone
read 0 on a module that holds a latch. The synthesis check counts loops
(scc) with the latch cells, and a test case with a latch must count two.

8.5 Pump preset release kick
----------------------------
The preset's top switches (W = 500 um, L = 0.5 um) were driven by a 4 um
inverter, so their gates rose over several nanoseconds after the bottom
switches had opened. vctrl was pulled toward VDD through the top legs and
jumped about +140 mV (+212 mV in the pump bench) on release. The switches are
now 96 um and 28 um at L = 0.15 um for equal on-resistance. A pass gate drives
the top gates and an inverter the bottom gates from one strong stage, so both
sides open within a few picoseconds. The bench measures 2.9 mV at tt, which is
the settling of vctrl onto vc1.

8.6 Ripple engen too slow at the corners
----------------------------------------
An engen of 282 MOSFETs, a ripple counter on tap 2 with static code covers,
gave the planned slots at tt (2.70 ps nominal spacing) and at ff (1.06 ps).
At ss the merge bench stopped at N = 17 with two feedback edges after the
start where three are needed, and at ff the divider bench failed above
1.21 GHz (margin -7.5 % against the fastest ring), because the ripple carry
does not settle inside one clock at the top count. The 512-MOSFET engen
stays in place until a counter that loads its start state is sized for the
carry at ff.

8.7 Full search on a relock at a range end
------------------------------------------
A relock counted the present band at VDD/2 and moved one band at a time
toward the target. Between two channels that lie in band 0 above the middle
of W (or in band 15 below it) the count misses toward the range end with no
band left to move to, so the full search ran. With the ring at 0.8 and 1.3
of tt this took 8.3 to 8.8 us, over the 6 us relock limit. The controller now
keeps the count of the present band at VDD/2, scaled by the N it was taken
at. A relock whose new N lies within three counts of the window on that
count presets vctrl and restarts with no count, and a relock count that
misses at band 0 or 15 goes on to the range-end count at the edge of W
toward the target, which sets cal_fail when it also misses.

8.8 Restart from the edge of W after a range-end count
------------------------------------------------------
After a range-end count that found the target within band 0, the loop was
restarted with vctrl preset at the edge of W, where band 0 runs up to 17 %
above the channel at ss. The loop then pulled in over cycle slips for about
2.5 us, and the model bench at ss gave a cold lock of 10.69 us (N = 22) and
a relock of 6.87 us (21 to 22), over the 6 us limit. The controller now
compares the range-end count with the count at VDD/2 and, when the latter
lies nearer the window, presets vctrl back to VDD/2 for 32 cycles before the
restart. The same run gave 9.45 us and 5.13 us after the change.


9. Merge sideband
=================

9.1 Ring gain taken away from the lock point
--------------------------------------------
The first sideband run took the ring's gain from two runs at VDD/2 -/+ 60 mV,
where the channel runs sit. At ss the channels N = 22 to 24 all fall in
band 0, and N = 24 locks at 1.036 V, so its gain (456 MHz/V) was extrapolated
120 mV past the upper point. The two points are now placed around each
channel's own lock point, guessed from the band's frequency at VDD/2 and a
relative gain of 0.6 /V. The gain at N = 24 is then 482 MHz/V, and the note
flags a lock point that still falls outside its points.


10. Model agreement
===================

10.1 Transistor step run not in lock at ss
------------------------------------------
In the CI run of commit b3ae1e8 the edge model and the transistor phase-step
responses differed by 27.3 % of the step at ss. The rerun with the preset
pump (loop bench at ss, schematic, commit 2d39adf) gave 27.6 %, so the pump's
enable transient was not the cause. The transistor error moved from -47 to
-129 ps over the 12 cycles before the step and was still 130 ps below its
pre-step mean at the end of the window, while the model started in lock and
ended 28 ps above its own.

The ring alone, held at the lock point (0.9507 V in band 0), speeds up by
0.24 % over its first 480 ns while its bias settles after start, and the
macro fit reads the ring only from 44 to 61 ns. Its frequency also follows a
10 mV vctrl step with a lag of about 25 ns. A held-vctrl deck of the bias,
detector, pump and ring with 1 ns dn pulses every cycle ran within 0.004 %
of the same deck with the detector in reset, so pump activity does not move
the ring.

The loop bench now runs the ring alone at the lock point for the length of
the step run, once held and once with a -10 mV step, and gives the edge
model that drift and lag. The model starts from the transistor run's own
filter nodes and first phase error at its first compared reference edge and
runs the same 12 cycles before the step. Its pump carries the idle current
that gives the settling run's static error, because the pump run takes the
zero-offset charge off its currents. The same transistor run then agrees
within 1.4 % at ss, and the reruns at tt and ff agree within 3.6 % and 2.8 %.

10.2 Phase margin without the ring's control lag
------------------------------------------------
The model bench took the phase margin from the filter, the pump and the
ring's static gain alone. The ring's frequency follows a vctrl step with a
first-order lag of 14 to 26 ns (ring alone at the lock point, after a -10 mV
step), set by the vcobias mirrors. With that lag the 5-unit C2 (9.1 pF, a
pole near 5 MHz) left 45 to 49 degrees of margin at the block values of the
model bench at tt, ss and ff, against the 50-degree limit (arithmetic on the
loop equations, not a bench run). The model bench now measures the lag at
N = 16 and 24 and puts it in the loop gain, and C2 is 2 units (3.6 pF), so
that the filter's pole moves near 11 MHz. The model bench then gave 55.9 and
56.4 degrees at tt, 55.1 and 56.5 at ss and 55.9 and 56.1 at ff, with
bandwidths of 2.20 to 2.85 MHz (model bench, schematic, at the commit that
made the change).

11. Differential to CMOS converter
==================================

The figures in this section are 3-sigma spreads of the d2s bench (two
converters on stage 0 of the schematic ring at ss, 30 mismatch samples),
run on candidate cells on a development branch. None of the candidates of
sections 11.1 to 11.4 landed. The resistor-loaded cell of section 11.5 is
the drawn d2s on its own development branch, and it misses the row as well.

11.1 A DC-coupled pair is bound by its gate area
------------------------------------------------
The ring's differential slope at the crossing is about 0.95 V/ns at
533 MHz and ss, so 1 mV of offset moves the edge by about 1 ps. A pair of
1 um2 gates has 4.75 mV of threshold spread between its two devices, which
alone gives 21 ps for the difference of two converters. A 2 um2 pair took
the top of band 0 at ss from 886 to 808 MHz in a ring run, so the gate area
cannot grow. The candidates that followed AC couple the pair's gates and
hold them at the level of their own drains, which removes the pair's offset
from the edge.

11.2 Five-transistor stage slewing through its mirror
-----------------------------------------------------
A resistor-loaded pair followed by a five-transistor amplifier and two
inverters gave 79 ps, and 44 ps with the self-biased pair ahead of it. The
output of the mirror side rose at the mirrored tail current, so the
mirror's threshold spread set the edge time (about 0.5 ps/mV).

11.3 A self-biased inverter followed by a plain one
---------------------------------------------------
The self-biased pair followed by one AC-coupled self-biased inverter and
two plain inverters gave 25.1 ps, no better than the first cell's 24.5 ps.
The second inverter compared the first one's output with its own threshold,
and the first inverter's PMOS set the result (0.4 ps/mV). With the second
inverter AC coupled and self-biased as well the spread was 14.7 ps, and
18.2 ps without a dummy copy of that stage on the other pair drain. That
candidate has 16 MOSFETs and draws about 0.28 mW at tt (1.66 mW for six,
over the 1.1 mW budget).

11.4 Lost counter slots at ss under mismatch
--------------------------------------------
With the 14.7 ps candidate the merge bench at ss drew 20 mismatch samples.
In 6 of them counter 1 landed 4.7 to 5.7 VCO cycles from its slot at
N = 22 (ring at 733 to 770 MHz in band 0 or 1) and N = 23 gave a single
feedback edge after the start. The 14 good samples spread from 9.2 to
50.3 ps, and N = 24, which clocks all three counters from tap 0, carried 13
to 41 ps in the same samples. Sample 2 with the drawn converter placed every
counter (N = 22 in band 1 at 718 MHz, where the candidate's lighter load ran
the ring at 755 MHz), so the candidate or the faster band is involved. The
cause is not traced, and the candidate did not land.

11.5 Resistor-loaded input stage
--------------------------------
In the first cell (an AC-coupled self-biased inverter on inn, commit
84a14d3) the edge is set by the device that turns on for the rising output
edge, at about the inverse of the slope at its gate. With 10 mV added to the
gate of one device of the clk converter at a time (nominal d2s deck at ss
from the run of that commit, band 4, scratch runs), the skew moved by 0.53
ps/mV for the PMOS of the first inverter, 0.30 ps/mV for the NMOS of the
second and 0.08 ps/mV or less for the other four. The slopes at the three
gates are 0.47, 3.1 and 10.4 V/ns. The first inverter swings from 0.12 to
1.62 V, so it switches, and its feedback holds only the mean of its output,
which takes about three quarters of a threshold step off the edge.

The SKY130 continuous models give the threshold spread of nfet_01v8 as 3.356
mV um over the root of WL, times size factors that reach 2.4 at 1 by 0.15
um, and of pfet_01v8 as 5.856 mV um over the root of WL (matching constants
of the model set, and the nfet_01v8 and pfet_01v8 subcircuits). res_high_po
has 2.06 % um over the root of WL. The two devices above (W = 3 um, L = 0.15
um PMOS and 1 by 0.3 um NMOS) have 8.7 and 10.6 mV, so they give 4.6 and 3.2
ps of sigma for one converter, and all six devices 24 ps for the spread of
two, against 19.5 ps measured. The PMOS sits behind the 50 fF coupling
capacitor on the ring and cannot grow.

Two cells keep the input stage linear, so that its self-bias removes its
threshold as a shift of the DC level, and AC couple its output into a
self-biased inverter that makes the full swing. With a PMOS diode as the
load (NMOS 4 by 0.15 um, PMOS 2 by 0.15 um) both input devices still moved
the edge by 0.26 ps/mV, because the stage's time constant is its load over
the diode's gm, which follows the current. With a 20 kOhm res_high_po to VDD
as the load the time constant is set by the resistor, and the input NMOS (2
by 0.3 um) moved the edge by 0.067 ps/mV. The resistor-loaded cell has 7
MOSFETs where the first had 13. The input NMOS has the resistor (W = 0.5 um,
L = 30 um) as its load and drives 200 fF into an inverter of a 4 by 0.5 um
NMOS and a 3 by 0.15 um PMOS, followed by an output inverter of a 4 by 0.3
um PMOS and a 2 by 0.15 um NMOS. inp carries an equal gate behind an equal
capacitor, and the ib termination stays. The remaining terms per converter
are the inverter's NMOS (0.38 ps/mV on 2.8 mV), the output PMOS (0.23 ps/mV
on 5.4 mV), the resistor (1.2 ps for 1 %, on 0.53 %), the inverter's PMOS
and the input NMOS, 1.85 ps of sigma in all, or 7.8 ps for the spread.

The table below gives the three cells in the d2s bench at ss (signoff sim,
30 samples, extracted vco_core with schematic converters, bias and vcobias)
at the commit of each, with the band sweep's top band at VDD/2 from the same
run. The power is that of the clk converter alone on its own supply in the
nominal sample deck of the bench at tt, band 4 at VDD/2 (scratch runs at
661.5, 674.3 and 681.6 MHz), and the delay is that deck's at ss.

======================  ========  =============  ================
Figure                  First     Diode load     Resistor load
======================  ========  =============  ================
Commit                  84a14d3   51b0037        8c92c79
spread_ps at ss         19.53     14.06          9.79
Band 0 at VDD/2 (MHz)   672.6     691.2          697.9
Power at tt (mW)        0.184     0.211          0.181
Converter delay (ps)    355       317            538
======================  ========  =============  ================

In band 0 at tt (855.7 and 884.6 MHz) the first and the resistor-loaded
cells draw 0.211 and 0.204 mW, so neither keeps six converters within 1.1 mW
at the top of the range. The vco bench at ss on commit 8c92c79 gave fmax_mhz
864.9 (band_high met, against 845.5 MHz for the first cell in the CI run of
commit 60ad030), since the ring sees one 0.6 um2 gate behind each capacitor
where it saw 0.9 um2 with the first inverter's Miller capacitance. The d2s
bench on the same commit gave spread_ps 8.52 at tt and 6.98 at ff. The
merge, divider, loop and model benches were not run with this cell, so
whether the slots of section 11.4 are lost again is not known.

The resistor-loaded cell misses 8 ps by 22 %. The 30 samples came out 25 %
above the estimate from the sensitivities, about two standard errors of a
30-sample spread. The input stage's resistor and load make a time constant
of about 0.7 ns at ss (gain 5.5 at DC and 2.2 at 533 MHz), so the inverter's
gate slews at 0.96 V/ns, and its NMOS still counts at 0.38 ps/mV. Larger
devices there or at the output load the node before them. A 6 by 0.5 um
inverter NMOS with an 8 by 0.3 um output PMOS gave an estimate of 1.51 ps at
0.226 mW, about 8.0 ps for the spread at the same 25 % and over the budget,
and an 8 by 0.3 um output PMOS with a 60 um resistor of W = 1 um gave 1.78
ps at 0.201 mW (scratch runs). Halving the time constant takes a smaller
resistor and about 0.08 mW more for each cell, which the 1.1 mW for six does
not leave. The cell is committed as the drawn d2s on its branch and misses
the row.

12. Bench operation
===================

12.1 Operating point hung in two mismatch samples
-------------------------------------------------
In the CI run of commit ace0e84, samples 16 and 28 of the merge bench at ss
failed the operating point of the channel deck: dynamic gmin stepping, true
gmin stepping and source stepping all failed with ngspice's default 10
steps, and the transient operating point that followed ran for more than
17 and 24 minutes of CPU. The same deck of sample 16 found its operating
point in 13 to 20 s with 100 gmin and source steps (.options gminsteps=100
srcsteps=100), and in 15 to 24 s with itl1 and itl6 raised to 1000. Every
deck that the bench library writes now sets the finer steps, which change
nothing where the first Newton solve converges.

12.2 Range-end count one count from the window
----------------------------------------------
In the CI run of commit ace0e84 the logic case relock_past_range_end_fails
failed: with the ring at 0.72 of the tt table, band 0 reaches 789 MHz at the
top of W, 1.4 % under the 800 MHz channel, and the range-end count read 64,
which the controller took as a hit, so it enabled the pump instead of
setting cal_fail. A 64-cycle count reads a ring up to one count short as the
window itself, and which reading comes depends on the feedback phase, so the
same case had passed with the 5-unit C2. The range-end count now needs the
edge of W to beat the target by a whole count (65 at the top, 63 at the
bottom), and all 22 cases pass.

12.3 Twisted-ring engen wrong under mismatch
--------------------------------------------
The 251-MOSFET engen of section 4.9 to 4.11 gave the planned slots at all
nine N at tt, ss and ff without mismatch, but in the CI runs of commits
ace0e84 and af1eff2 mismatch sample 8 of the merge bench at ss placed
counter 1 at 2.3 and 6.7 VCO cycles instead of 5.3 at N = 16 and gave only
two feedback edges at N = 22 or 23. The state that its flops take before the
clocks run differs with the operating point, and its retime flops carry no
reset. The 512-MOSFET engen, whose mismatch samples all placed their
counters in the CI run of commit b3ae1e8, is back in place. Second attempt.

In the CI run of commit 7409275, stopped early, the 512-MOSFET engen
misplaced the counters of sample 2 in the same way (counter 1 at 2.7 VCO
cycles at N = 16, two feedback edges at N = 17). Since the run of b3ae1e8
the ring runs 3 to 4 % faster with its plates held, and the operating point
takes finer gmin and source steps, so the state of the flops before the
clocks run can differ. The bench raises start 8 ns into the run, where the
controller waits 48 reference cycles, so a slow-starting ring in a mismatch
sample may still be short of full swing when start rises. The cause is not
traced.

12.4 Start raised before the ring ran
-------------------------------------
In the CI run of commit 049478f, mismatch sample 2 of the merge bench at ss
placed counter 1 eight VCO cycles early at N = 16 (slots 0, 2.66 and 13.32
against 0, 5.33 and 10.67, read as counters 1, 0 and 2) and gave two
feedback edges at N = 17. The sample's channel deck found its operating
point only through the transient op, and its ring took until 7.85 ns to make
its first full tap-0 edge from the kick; the bench raised start at 8 ns.
run1 rose 0.36 ns after start, 3.4 ns ahead of run0, because the retime and
hand-over flops of counter 1 had not been clocked before start (section
4.4: start must stay low for at least three tap-0 cycles). The controller
waits 48 reference cycles before it raises div_start, so the bench did not
run the macro as it is used. Start now rises at 16 ns, and a channel whose
ring made fewer than three tap-0 cycles before start fails instead of
printing a spacing. The same deck with start at 16 ns placed the counters at
5.338 and 10.653 VCO cycles (scratch run of the sample's own header). The
band sweep of the merge and d2s benches runs 30 ns instead of 20 ns, so
that the slowest band still gives two periods after a slow start (sample 21
of an earlier run gave one rising edge at band 15). The lost slots of the
differential d2s candidate (section 11.4) were met with start at 8 ns as
well, so they may have had this cause; that candidate was not run again.

12.5 Settling run's spread from its time step
---------------------------------------------
In the CI runs of commits 7409275 and 049478f, the settling run at ss gave
lock_ps 13.9 ps: after it settled, its per-cycle phase errors jumped between
-47 and -72 ps around a mean of -55 ps, and the three-edge means wandered by
8 to 14 ps in every 30-cycle window from cycle 330 on. The same deck with a
100 ps maximum step instead of 250 ps gave 0.01 ps over the last 30 cycles
(and -52.4 ps mean), and with the ring's 24.2 ns control lag added at 250 ps
it still gave 11.5 ps (scratch runs of that deck). At ss the reference leads
by about 55 ps in lock, so the up pulse outlasts the down pulse, and a step
of 250 ps sampled the pump's charge coarsely. The settling run now steps at
most 100 ps, and its ring stand-in follows vctrl through the control lag
that the ring alone shows at the same corner.

12.6 Operating point failed in one mismatch sample
--------------------------------------------------
With the longer band sweep, mismatch sample 21 of the merge bench at ss
reached its channels, and the operating point of N = 22 failed: gmin and
source stepping failed with 100 steps each, and the transient operating
point stopped with "timestep too small" (scratch run of the bench with the
sample's own header). N = 16 and 17 had found theirs through the transient
operating point. With 1000 Newton iterations before any stepping (itl1), all
three operating points converged at once in the same deck. Every deck that
the bench library writes now sets itl1=1000 as well.

The transient operating point also dropped the kick on stage 0: in the CI
run of commit 049478f the nominal merge bench at ss printed every stage
node of the ring at 1.461 V in its initial solution, so the ring grew from
its balanced point and made its first tap-0 edge 6.5 to 14.8 ns into the
band sweep, and band 10 gave one edge after the skip in 20 ns. The same
sweep deck with itl1=1000 converged at once, kept the kick, and made its
first edge at 2.8 to 4.2 ns in all four bands (scratch run of that deck).
This is also why the mismatch samples of section 12.4 started late.

12.7 Ring short of three cycles at ss without mismatch
------------------------------------------------------
In the merge bench at ss without mismatch (signoff sim at commit 9026047),
the ring of the N = 17 channel made its first full tap-0 edge 11.8 ns after
the kick, so only two whole tap-0 cycles came before start at 16 ns, and the
bench stopped there with no spacing figure. The other eight channels' rings
started between 6.5 and 10.5 ns. The late start is the ring's own. In the CI
run of commit 049478f, with the 512-MOSFET engen, the first tap-0 edge of
the mismatch samples read at ss came anywhere from 3.9 to 24.3 ns after the
kick. The nine channel files of the run at commit 9026047, read with the bench's own
measurement, place every counter on its planned slot, with spacing errors of
0.03 to 3.00 ps. The same bench at commit b33cfd0 saw every ring start in
time and completed with spacing_ps 2.81.

12.8 No operating point in the divider bench at ff
--------------------------------------------------
At ff the divider bench's channel deck for N = 16 at the fastest ring's
1330.7 MHz found no operating point with the engen of commit 9026047. gmin
and source stepping failed, and the transient op ran for more than 12
minutes before it was stopped. The same deck with the 512-MOSFET engen in
its place failed as well, with the transient op stopping on a time step too
small at a node of the third tspcdiv (scratch runs of that deck). With the
retime pull-ups of section 4.14 (commit b33cfd0) every deck of the bench
found its operating point, and the bench gave margin_pct 75 at ff.

12.9 Channel decks of the merge bench slow to their operating point
-------------------------------------------------------------------
The merge bench runs each channel from its own operating point, and most
channels at ss reach it only through the transient op. With the new engen of
commit b33cfd0, the first channels of mismatch samples 2 and 5 at ss were
still in their transient op after 9.5 and 8.5 minutes of CPU, and the first
channel at ff without mismatch after 10.5 minutes, and all three were
stopped. At tt without mismatch the bench at commit 9026047 passed its
30-minute limit on a loaded machine while the N = 23 channel was in its
transient op, after N = 16 to 22 had placed their counters on the planned
slots, and at commit b33cfd0 the same bench completed at tt. In the CI run
of commit 049478f, with the 512-MOSFET engen, sample 1 at ss was in the
transient op of its second channel when the run ended. The even ring flops'
precharged stages float at DC while tap 2 is high (section 4.14) and may be
the cause in the new cell. It is not traced.

12.10 Spice3 gmin stepping at ff
--------------------------------
With gminsteps=100, ngspice leaves its dynamic gmin stepping for the older
spice3 stepping. The channel deck of the merge bench at ff without mismatch
failed that stepping and source stepping and hung in the transient
operating point, with the 512-MOSFET engen in the CI run of commit 049478f
and with the 256-MOSFET engen. The same deck with the default steps and
itl1=1000 failed dynamic gmin stepping and completed true gmin stepping,
and the N = 17 deck of mismatch sample 5 at ss completed dynamic gmin
stepping, where both had hung with 100 steps (scratch runs of those decks).
The bench library now sets itl1=1000 alone and keeps the default steps.

12.11 Floating dynamic nodes in the operating point at ff
---------------------------------------------------------
With the 256-MOSFET engen, the N = 18 channel deck of the merge bench at ff
without mismatch still failed dynamic and true gmin stepping and source
stepping with itl1=1000, as did the same deck with gmin raised to 1e-10 and
with itl1=5000. The precharged stages of the TSPC flops in engen and the
counters float at DC while their clock is high, so their voltage is set by
leakage alone, which is least at -40 C. With 100 GOhm from every node to
ground (rshunt=1e11) the deck completed dynamic gmin stepping (scratch runs
of that deck). In the CI run of commit ebcd3ec, stopped for this, the N = 23
deck of mismatch sample 16 at ss failed every stepping with that shunt and
hung in the transient operating point. The same deck completed source
stepping with 10 GOhm (rshunt=1e10) and dynamic gmin stepping with 1 GOhm
(scratch runs of that deck). The bench library's decks carry 10 GOhm, which
draws 0.19 nA a node at 1.89 V and moves a dynamic node held for 1 ns by
about 0.1 mV, and the loop bench's decks, which hold the filter, carry
100 GOhm, less than 0.1 % of the pump's idle current.

12.12 Kick dropped after stepping
---------------------------------
With 10 GOhm on every node, the channel decks of mismatch samples 3, 6, 8,
12 and 19 of the merge bench at ss found their operating point by stepping,
which does not keep the initial condition that splits stage 0, and their
rings made zero to two tap-0 cycles before start (CI run of commit 39a358d,
read while it ran).
Stage 0 is now also split by a 200 uA current pulse of 0.3 ns on s0n at the
start of every transient of the merge, d2s and divider benches, from one
helper of the bench library that the three share. The nominal band
sweep at ss, run through the transient operating point that had dropped the
split, then made its first tap-0 edge at 1.6 to 2.6 ns in all four bands
(scratch run of that deck), and samples 3, 6 and 12 placed every counter,
with spacing_ps of 20.9, 21.2 and 15.7 ps (the bench run by hand on the
netlist of that CI run).

With the current pulse and 10 GOhm, the N = 17 deck of mismatch sample 16 at
ss failed every stepping and hung in the transient operating point for more
than 20 minutes, so that sample still gives no figure (run of the bench by
hand on the netlist of commit 39a358d). Rows spacing_error and
sideband_mismatch stand on signoff/pending for it.

12.13 Divider bench broken by the 10 GOhm shunt
-----------------------------------------------
In the CI run of commit 39a358d the divider bench at tt and ff placed the
first edge of N = 16 eight clock cycles off at every clock down to 0.4 of
the ring, the first-period fault of section 4.1. The 10 GOhm shunt drains a
node that the counters hold only dynamically during reset, and the bench
holds reset with its clocks running. The bench library's decks are back to
100 GOhm (rshunt=1e11), with which the merge bench at ff without mismatch
had placed all nine N.

12.14 Channel operating point of mismatch sample 16
---------------------------------------------------
Mismatch sample 16 of the merge bench at ss still gave no figure after the
changes of sections 12.6 to 12.12: the operating point of one channel deck
failed every stepping, and ngspice's transient operating point, a transient
of 10 us by default, ran with the ring oscillating until the bench's time
limit (N = 23 in the CI run of commit ebcd3ec, N = 17 in a run by hand on
the netlist of 39a358d). With the ring balanced at its DC point the taps sit
near mid-rail, so every TSPC node of the divider is half on, and Newton
finds no footing. The ring and bias alone always converged.

Each channel now starts from the DC state of the ring and bias alone in its
own band: one deck runs an op for each channel's band with the divider left
out and lists every node, and each channel is a circuit of its own, sourced
in turn by one ngspice call, whose transient starts with uic from those
values as initial conditions (the ring's kick as before, the divider's
nodes at 0 V, settled within the first nanoseconds, long before start
rises at 16 ns). The divider loads the taps with gates only, so the state
is the channel deck's own. A listing that lacks the ring's nodes fails.
With this, sample 16 gave all five channels at ss (spacing 28.55 ps at
N = 16, sideband -69.2 dBc, 366 s CPU; run of the merge bench by hand on
the netlist of commit f3c0e16 with the sample's header). A first try with
uic from all nodes at 0 V failed: the ring bias then takes over 20 ns to
start, and the ring made its first cycle at 21 ns.

12.15 Divider bench started before its clocks ran
-------------------------------------------------
In the CI run of commit 5e9facf the divider bench at ff failed at every
clock down to 0.4 of the ring: at the ring's own 1330.7 MHz the three merged
edges of N = 16 came 1.33 clock cycles apart where 5.33 were due, while
every counter divided by 16, so engen had released counters 1 and 2 on the
wrong slots. Start rose at 4 ns, and the d2s had made their first tap-0 edge
at 2.98 ns, so engen saw one clock cycle in reset where it needs three
(section 4.4), the fault of section 12.4 in this bench. The state that it
released from was then the operating point's, which the node shunt of
section 12.11 moves, so tt and ss passed and ff did not. The clock sources
now begin at 1 ns, start rises at 16 ns, and a run whose tap 0 made fewer
than three full cycles before start fails.

12.16 Chord fit of the ring far from VDD/2
-----------------------------------------
With the extracted core the loop bench at ss placed N = 23 in band 0 at
1.086 V, 0.23 V above VDD/2, where it had run at 0.89 V on the schematic.
The ring in the macro was fitted by a line through VDD/2 and a point past
the estimate, and the tuning curve bends over that span, so the transistor
run started 0.35 % off frequency and slipped 35 ps a cycle from its start in
lock. It gave static_phase_error 205.5 ps, lock_ps 11.0 and model_err_pct
16.9. The fit now takes the lock estimate as a third point and is
quadratic, and the same bench at ss gave 3.7 ps, 8.47 ps and 5.6 % (loop
bench at ss by hand on commit 5cbab77, extracted core). In the CI run of
commit 59459b6 the three points at tt, 0.05 V apart around VDD/2, gave a
quadratic that never reached 766.7 MHz, so near VDD/2 the fit is again a
line through two points 0.1 V apart.

13. Ring core layout
====================

13.1 Stage-node tracks that slowed the extracted ring by a third
----------------------------------------------------------------
The first layout of vco_core (three 34 um columns, each a delay cell over
its two banks side by side, and a bus of 0.5 um tracks at 1 um pitch over
the full 102 um width) passed DRC and LVS, but row core_fmax gave
634.2 MHz at ss against 800, with 914.6 MHz at tt (core bench, extracted,
before the column change). The extraction put 51 to 55 fF of wiring on each
stage node, against the 10 fF that the schematic had assumed. About 11 fF
of it lay between neighbouring tracks, and between s0p and s0n that
coupling swings in opposite phase, so it counts twice.

The columns were narrowed to 16.4 um by stacking the p bank over the n
bank, with the n bank's top plate brought up on metal4 in the gap between
p banks. The tracks are now 0.3 um wide at 1.2 um pitch over 49.5 um, and
the p and n tracks of one stage are no longer neighbours. The fixed gate
load on every stage node (W = 2 um, L = 0.5 um), which had set band 0 at
ss while the wiring was an estimate, was removed, since the drawn wiring
now does that job. The node wiring fell to 34 to 37 fF, and core_fmax was
845.6 MHz at ss, 1039.2 MHz at tt and 1226.8 MHz at ff (core bench on the
extracted core of the commit that adds the layout).

13.2 Taps 1 and 2 late by 7 ps
------------------------------
With that bus, the merge bench without mismatch at ss put counters 1 and 2
about 7 ps late at every N that is not a multiple of 3 (8.09 ps worst, at
N = 20), and within 1.3 ps at N = 18, 21 and 24, where all three counters
run from tap 0. The schematic had given 2.92 ps. Each track's neighbours
differed, s0p lay at the edge of the bus, and the coupling to a neighbour
counts by its phase, so stage 0 carried less load than stages 1 and 2.
Every track was then run between two grounded shields at 0.45 um, which
gave each node the same surroundings and took the merge bench at ss to
3.17 ps, at a cost of about 4 fF and 20 MHz of core_fmax at ss
(825.2 MHz). In the CI run of commit 59459b6 the model bench at ss then
found no lock at N = 24 (cold_24 and relock_23_24 ended with cycles of no
feedback edge), since 800 MHz then needed band 0 above the 1.14 V range-end
preset. Shields at 0.7 um gave back only 4.6 MHz (829.8 MHz). The shields
were therefore removed again, and the 7 ps of tap skew stands inside row
spacing_corners (8.09 ps against 25 ps), until the ring's top band has
margin to pay for them.

14. Corner crossings
====================

Unless another run is named, the figures in sections 14.1 to 14.4 are from
the crossing runs of commits af95e18 and e7fb7d3 (``make crossings``,
schematic), which printed the same figures. The run of commit dcb16f3 on the extracted core failed in the same
places: at ss_cold with powerup_tuning 5.87 %, which the vco bench's reading
through a converter made (section 14.1), the divider bench stopped
because tap 0 made one full cycle before start, and a d2s sample that
dropped a ring edge; divider_margin 18.75 % at ss_low_rc (0 % on the
schematic); powerup_tuning 0.666 % at ff_high_rc. The divider bench ran at
ff_cold_low there, since the extracted ring tops at 1334 MHz, under the
1.4 GHz of the step rule, and gave 37.5 %. None of these failures is mended
yet.

14.1 Converters late to follow at ss_cold
-----------------------------------------
At ss_cold (ss, 1.71 V, -40 C, high passives) the d2s and divider benches
fail on the d2s converters. In the d2s bench the converters of sample 1 in
band 12 missed ring edges until about 21 ns, so 11 rising edges fell after
the 8 ns of settling where 12 are needed. In the divider bench the ring ran
at 1.34 GHz with its stage swinging 0.18 V either way, and tap 0 rose only
three times in 30 ns. The reading is that the converters' AC-coupled input,
self-biased through two 80 um res_high_po and a MIM capacitor, takes tens of
nanoseconds to settle after the start at ss and cold, where the ring's swing
is smallest, and the converters drop edges until it has. The fix lies in the
converter (a faster self-bias, or gain ahead of the inverter threshold as in
the differential candidate of section 11). The same benches at ss_cold on
the drawn core (extracted vco_core, the tree of commit fa56b33, run by hand
with ``signoff sim benches/crossings.toml BENCH --corner ss_cold``) fail the
same way: sample 2 of the d2s bench had 11 edges, and the divider bench
stopped because tap 0 made one cycle before start.

The vco bench failed there too, but the failure was the bench's and not the
ring's. It read the ring's frequency as three periods of tap 0 from 30 ns,
through a converter whose self-bias was still moving, so the converter's
growing delay lengthened the periods it read, by a different amount in each
run. On the schematic it read bands 0 and 1 at 1.2 V at 494 and 715 MHz from
the operating point and band 0 at 1336 MHz after power-up (band_overlap
-100 %, powerup_tuning 170.7 %). On the drawn core it gave powerup_tuning
4.81 % in the run of commit fa56b33 and 5.87 % in the crossing run of commit
dcb16f3, where band 0 at 1.2 V read 1177.9 MHz from the operating point. The
d2s bench's band sweep, read on tap 0 as well, gave band 0 at 262 MHz on the
schematic and 274 MHz on the drawn core, where the divider bench also read
its fastest ring on tap 0 at 135.8 MHz.

Every bench now reads a ring frequency on the crossings of the stage nodes
s0p and s0n. The vco bench then gives the figures in the table below at
ss_cold (``signoff sim benches/crossings.toml vco --corner ss_cold`` on
branch l16 at commit 3e0b4f5, schematic cells with the extracted vco_core).
The ring runs steadily there, with 0.38 V peak to peak between the two sides
of stage 0 in band 0 at 1.2 V, and powerup_tuning meets its row.

================  ===============  ==============
Band 0            Operating point  After power-up
================  ===============  ==============
vctrl at 1.2 V    1246.9 MHz       1246.9 MHz
vctrl at 0.6 V    903.3 MHz        900.2 MHz
================  ===============  ==============

The same run gives powerup_diff_pct 0.340 %, overlap_pct 79.3 %, fmin_mhz
398.7 and fmax_mhz 1246.9. The converters' settling after power-up is
judged in the d2s bench, which prints for each converter when it holds
within 5 ps of its settled delay after the supply ramp, against the
controller's start-up wait of 480 ns. At ss_cold the last of the six,
tap0, holds within 5 ps of its settled delay of 691.5 ps from 284.6 ns after
the ramp, well within the wait (``signoff sim benches/crossings.toml d2s
--corner ss_cold`` at the same commit). The same run still stops at its
second mismatch sample, whose converters drop ring edges in the 8 ns that
the sample runs allow from the operating point.

14.2 Divider margin with low passives at ss
-------------------------------------------
At ss_low_rc (ss, 1.71 V, 125 C, low passives) the divider bench gave
margin_pct 0 against the 20 % of row divider_margin. The low res_high_po
raise the bias currents, so the fastest ring ran at 1159.5 MHz against
923.8 MHz at ss, while the counters are transistors alone and do not
follow. The divider passed at the ring's own clock and failed at 1376.9 MHz
(N = 17 one clock cycle off), and at ss it passed at 1270.2 MHz. The fix is
a faster counter or a ring whose top rises less with low passives.

14.3 Divider bench step rule at ff_cold_low
-------------------------------------------
At ff_cold_low (ff, 1.71 V, -40 C, low passives) the divider bench stopped
because its ring ran at 1427 MHz, above the 1.4 GHz for which the benches
set their time step (RING_TOP_HZ, which assumed 1308 MHz at ff as the
fastest ring). The vco bench gave fmax_mhz 1426.6 there. The fix is a
higher RING_TOP_HZ, which shortens every step set from it.

14.4 Power-up tuning at ff_high_rc
----------------------------------
At ff_high_rc (ff, 1.89 V, -40 C, high passives) the vco bench gave
powerup_diff_pct 0.544 against the 0.5 % of row powerup_tuning. The point
that misses is band 0 at 0.6 V read 160 ns after the band steps, 667.6 MHz
against 664.0 MHz from the operating point. The reading is that with high
capacitors the idle plates have not settled within the controller's wait.

14.5 Top band below 800 MHz at ss_hot_high on the extracted core
----------------------------------------------------------------
In the crossing run of commit 59459b6 (extracted core with a shielded bus,
stopped after 13 runs) the vco bench at ss_hot_high gave fmax_mhz 779.0,
against 825.2 MHz at the ss corner. With the unshielded bus (crossing run of
commit dcb16f3) it gave 798.98 MHz, against 845.5 MHz at ss. On the schematic the same crossing had given 880.0 MHz
against 923.8 MHz at ss, so the ring's top falls by about 5 % from 1.71 to
1.89 V at ss and 125 C, and the drawn core's wiring took the margin that the
schematic had. It is not mended. The remedy lies in a top band that
carries more current at high supply, or in less fixed capacitance on the
stage nodes.

15. Random jitter
=================

15.1 Control-path noise of vcobias
----------------------------------
The model bench at tt gave jitter_ps 66.9 against the 12 ps of row jitter
(commit 632281c), and 65.7 ps of it came from the control path, the noise of
vcobias on vbn and vbp. The ring is about ten times more sensitive to vbp
than to vbn (df/dvbp -1.98 GHz/V, df/dvbn -0.21 GHz/V at N = 16). At 1 MHz
the largest parts were the replica tail MRT (24 %), the ib diode MIB (14 %),
the vbn diode MND (14 %), the band mirror MBM (7 %) and the swing amplifier
pair MA1 and MA2 (4 % each), most of it flicker. The loop passes the ring's
noise above its 2.7 MHz bandwidth, so the parts near 1 MHz and above set the
jitter.

Two changes to vcobias alone were tried. Both keep vbn and vbp within
4 mV of the cell before at every vctrl from 0.6 to 1.2 V (operating point
of vcobias with the bias cell):

- A. The replica half cell carries a whole stage's current as six units of
  the former 1/6 cell (mult=6 on MRT, MRI, MRD and MRB). A copy with the
  ring's own fingers (W = 18, 16 and 9 um) set vbp 21 mV lower than the six
  units, since the narrow 1/6 devices do not match the ring's wide fingers,
  and with the first MND below the ring ran at 590 MHz at 0.8245 V, where
  533.75 MHz had needed 0.8845 V. MIB,
  MBM, MTN, MAT, MBP, MBO, MTP, MA1 and MA2 have four times their area at
  the same W/L (L = 4 um for the mirrors, 2 um for the pair), so every
  mirror ratio stays. MND became two L = 2 um devices in series, which keeps
  the tails' length for the vbn mirror. Their body effect raised vbn by
  12 mV at W = 9 um each, and W = 9.5 um puts vbn back.
- B. A, with the gates of MBM, MTN and MAT fed from ib through a 550 kOhm
  res_high_po and an nfet capacitor of W = L = 20 um (about 3.3 pF, corner
  near 90 kHz), and the same capacitor on vref (corner near 0.8 MHz with RT
  and RB).

The figures below are model estimates at tt, N = 16 (band 8), from
``estimate`` of benches/jitter.py and ``ring_gain`` and ``ring_response``
of benches/loop.py, called by hand with the header and cells of a
``signoff sim signoff/jujumerge.toml model --corner tt`` run, each variant's
vcobias netlist in place of the cell's (schematic vcobias, extracted
vco_core, tree of commit 005c178). The first column repeats the model bench
within 0.1 ps, 1 MHz/V and 0.2 ns. The supply current is that of vcobias alone at the lock
point, from its operating point.

======================  ========  ========  ========
Figure                  Before    A         B
======================  ========  ========  ========
Lock vctrl (V)          0.8845    0.8896    0.8895
Kvco (MHz/V)            395.7     378.1     378.2
Control lag (ns)        20.5      21.1      21.5
vcobias current (uA)    130.6     271.9     271.9
Jitter (ps rms)         66.8      50.0      39.3
Control path            65.6      48.4      37.2
Ring thermal            12.1      12.4      12.4
Ring flicker            2.0       2.1       2.1
Pump and pfd            0.66      0.64      0.64
Filter resistor         1.07      1.05      1.05
Divider and reference   0.32      0.32      0.32
======================  ========  ========  ========

Kvco falls by 4.4 %, since vbn and vbp move about 4 % less with vctrl in
the new cell, and the lag rises by 5 %. The extra
0.25 mW of the replica puts vcobias and vco_core at about 1.4 mW, their full
budget. After B
the control path at 1 MHz is shared by MRT (14 %), MBM (14 %), MA1 and MA2
(11 % each), MND and its partner (15 %) and the resistor divider (8 %), and
at 100 kHz the filter resistor's own noise is 38 %, so no single device is
left to enlarge. The control path is still three times the whole row, and
it needs a lower df/dvbp or filtering of vbp inside the lag budget.

These are tt estimates at N = 16 only. N = 24, the other corners, the vco
bench's band coverage and power-up tuning, the loop bench (power, lock and
phase step) and the model bench's phase margin with the longer lag were not
run with either cell, and B's filter puts a time constant of about 1.8 us on
the band-current mirror gates, whose settling after enable was not checked
against the controller's 480 ns start-up wait. Neither cell is in the
product, whose vcobias is still the one of the first column, so row jitter
stays at the model bench's figure. With the ring's own thermal noise at
12.1 ps, the row cannot be met by vcobias alone. It also needs more ring
current for a lower thermal part, a lower df/dvbp, or filtering of vbp
within the lag budget. The three records of this row so far are the first
column and A and B.

16. Sign-off runs and the controller flow
=========================================

16.1 Loop bench at ff past its 30 minutes under a full machine
--------------------------------------------------------------
In the CI run of commit 296f4f7 on a clean clone (6199 s in all, 8 cores)
the loop bench at ff was stopped after 30 minutes, with its settling run
done and the transistor phase-step run under way, so rows lock_corners,
static_phase_error and model_agreement had no ff value. ``signoff run`` ran
a bench on every core, and the loop and model benches run up to four
ngspice calls each, so 10 to 15 runs shared 8 cores. The decks of the
extracted macro are bound by memory traffic rather than by arithmetic, and
their CPU time doubled under that load: the vco bench printed 1327 to 1374 s
of analysis time against 552 to 642 s in runs with two others beside them.
The 30 samples of the merge bench took 15000 CPU-seconds. The sign-off now
runs at half the cores (``signoff run -j``, SIGNOFF_JOBS in the Makefile).

16.2 Decks that read a half-written .spiceinit
----------------------------------------------
Decks of one bench that start side by side in one folder rewrote the
folder's .spiceinit in place while another ngspice was reading it, and that
run went on without ``ngbehavior=hsa``. In a model bench run at tt the band
table came out 1 to 3 % fast. benches/benchlib.py now replaces the file in
one step and only when it differs, and a log with ngspice's "no
compatibility mode selected" fails the run. The decks of the jitter estimate
run in folders of their own.

16.3 Count times N in one reference cycle at the slow corner
------------------------------------------------------------
The first routed controller (flow bench, ``signoff sim
signoff/jujumerge.toml flow``, commit 3d4b9d7) missed setup at the slow
corner by 1.48 ns with the 5 % derate, while the fast corner held 0.23 ns
of hold slack and routing was clean. The path ran from the count result
through the choice of the nearer band and the multiply by N into
band_rate, about 11 ns of logic in the 10 ns reference cycle. Mapping
without the kit's full adders cut the synthesis shortfall from 5.6 to
1.7 ns, and resizing across cell footprints gained a little more. The
chosen count is now registered and multiplied a cycle later, since
band_rate is read only at the next write of N. The logic bench gave 0
failures in 22 cases with the change, and the planted relock fault still
gave 2 failures.

16.4 Router stuck beside the last power stripe
----------------------------------------------
With the stock core margin the metal3 pads of the last power stripe lay
next to pins on the die edge, and detailed routing ended with 9 metal3
spacing violations. A core margin of 4 um clears them.

16.5 Sign-off past the two hours of CI
--------------------------------------
The CI run of commit 60ad030 on a clean clone took 7759 s (8 cores,
``signoff run -j 4``), and that of commit c8ae15a was stopped at the 7200 s
that CI allows. The spec benches printed about 482 CPU-minutes, 210 of them
in the 30 mismatch samples of the merge bench, and the model bench ran once
more at every corner for the planted pump-code fault.

Three changes cut it. A mismatch sample sweeps bands 0 and 5 alone, where
it swept bands 0, 5, 10 and 15: at ss all five of its channels lie in bands
0 to 5, whose interpolation is the same without the points beyond, and a
channel slower than the slowest swept band fails. Sample 1 at ss, run
with N = 22, 23 and 24 alone while this was tried, gave the same bands,
spacing errors and sideband as before, and a sweep of 18 s against 29 s
(``signoff sim ... merge --corner ss --samples 2``, commit a92a94f). The model bench reads only the lag from its ring response runs,
so they now step at 80 ns and end 160 ns later, where they ran 200 and
200 ns. At tt it
gave the same bandwidths (2.684 and 2.521 MHz) and a jitter of 66.83 ps
against 66.85 ps in 938 CPU-seconds against 1051 (``signoff sim ... model
--corner tt`` on the tree of commit 84a14d3).

Eight channel decks of a mismatch sample run side by side on the 8 cores
printed 18.1 s of analysis time on average against 20.5 s for one alone, so
the doubling of section 16.1 came from running more decks than cores. A
release run of commit 2fd6e13 at six benches at once showed it again: the
three loop benches, started first, each ran up to four decks beside the vco
benches, 12 to 15 decks on 8 cores, and the vco bench at ss printed 1159 s
of analysis time against 485 s, so the run was stopped. The loop and model
benches now run about two decks each: the loop bench starts its power runs
after its fit points, beside its first-edges, settling and step runs, and
the model bench runs its ring, table, jitter and latency decks two at a
time. With that, the loop
bench alone at ff (beside a model bench) still took 25.8 minutes, 14 of them
in the step run, which ran beside the power runs (``signoff sim ... loop
--corner ff``, tree of commit 9997f11 with the power runs started after the
first edges and the step run at 9 cycles in lock and 20 after). The step run now holds 9 cycles in lock, the static error
read over the last 6 (two rounds of the three merge phases), and 16 after
the step, where it held 12, 9 and 24. The largest difference of the edge
model and the transistors fell within the first 8 cycles after the step at
all three corners of the CI run of commit c8ae15a. With that the bench at ff
took 23.8 minutes alone, 12.5 of them in the step run (748 s, 24 s a
reference cycle), and 26.2 minutes in the CI run of commit d7e34a4 with
five benches at once, even with the step run at a fortieth of the VCO
period (below).

The step run was then tried at a fortieth of the VCO period in the CI run
of commit d7e34a4. Its merged edges came 65 to 75 ps off the reference in
lock at tt (37 to 72 ps at ss), where they had come within 16 ps, and
static_phase_error read 81.9 ps at tt and 71.0 ps at ss against -7.7 and
-14.1 ps before. The reference of the step run is placed on the first-edges run's
fourth merged edge, about 90 ns after the ring starts, so a step run that
integrates the ring with another step starts off lock by whatever phase the
ring gains over those 90 ns. That is the likely cause, and it was not traced
further. The step run is back at a fiftieth, the step of the first-edges
run, and is shorter instead. It compares from the second merged edge
(counter 1's first), 30 ns earlier than the fifth, holds 6 cycles in lock,
reads the static error over the last 3 (one round of the three merge
phases, after the pump's start), and runs 10 cycles after the step, which
still hold the largest difference of the edge model at every corner of the
c8ae15a run (cycles 2, 8 and 2 after the step at tt, ss and ff). The
sign-off runs six benches at once on 8 cores, since the CI run of commit
d7e34a4 at five held 6 to 8 decks for most of its spec check. The loop
bench's ring response held its ring only as long as the step run can last,
and with the shorter step run that came to 305 ns, while the stepped run
lasts 400 ns and the lag fit reads its edges only up to the held run's end.
In a development run at ff the lag came out 11.3 ns against 13.9 ns, from
25 ns of edges. The held run now lasts at least as long as the stepped
run.

The CI run of commit 0ef1abc on a clean clone (8 cores, ``signoff run
-j 6``) then took 4998 s in all: the spec check 3932 s with the benches
printing about 417 CPU-minutes, the faults check 1038 s, and the loop bench
at ff about 20 minutes. Its figures match those of the 60ad030 run but for
the loop bench's step run (static error -6.8, -18.9 and -0.9 ps and model
error 3.54, 3.64 and 3.42 % at tt, ss and ff, against -7.7, -14.1 and
-1.5 ps and 3.88, 4.56 and 3.78 %) and the model bench's lag runs
(bandwidth and margin within 0.02 MHz and 0.5 degree). The CPU time is
still well above the 240 CPU-minutes that CI aims at, 178 of them in the 30
mismatch samples of the merge bench.

16.6 CI time with the stage-node readings
----------------------------------------
The CI run of commit 877fba9 on a clean clone (8 cores, empty HOME) took
6132 s against 4998 s for commit 0ef1abc, and its benches printed 505
CPU-minutes against about 417. The merge bench took 255 of them (the 30
mismatch samples 364 to 501 s each, against about 356 s before, and the
three nominal corners 39 minutes), the loop bench 99, the vco bench 54
(about 13 more than the deck it replaced), the model bench 49, the divider
bench 33 and the d2s bench 7. The rise of the mismatch samples was not
traced. CI stays under its two hours on 8 cores and is about twice its
aim of 240 CPU-minutes.

16.7 Channel runs of the merge bench in two parts
-------------------------------------------------
A channel run of the merge bench steps at 20 ps from the ring's start to
2.5 cycles past the planned edge of counter 2, and the step ceiling sets
every time point: N = 16 of mismatch sample 1 at ss took 3895 points and
62 s of CPU (its deck run by hand), of which only the last 27 ns hold a
figure. Each channel was run in two parts in the sample's one ngspice call:
a coarse part at a twentieth of the period with trtol 25 to 14 cycles after
start, which writes every node voltage with wrnodev, and a fine part from
an operating point with those voltages held, at the bench's step, to half a
cycle past counter 2's planned edge. On samples 1 to 4 at ss (``signoff sim
signoff/jujumerge.toml merge --corner ss --samples 4 -j 2``) the CPU fell
from 1947 to 1499 s with spacing figures within 0.44 ps and sideband within
0.6 dB, and the nominal run at tt gave spacing_corners 7.48 ps and sideband
-81.4 dBc.

The CI run of commit b1099f3 then stopped the merge bench at ff: at N = 18
counter 0's first edge came at 35.83 ns, before the fine part began at
39.52 ns. It was read then as a shorter latency at ff, about 12 ring cycles
against 16 to 17 at ss, and the two-part runs were taken out again. Section
16.8 shows that the latency is not shorter at ff.

16.8 Hand-over from the measured latency
----------------------------------------
The one-part channel runs of the CI run of commit 4046e2d placed counter
0's first edge 16.13 to 17.33 ring cycles after start over all 177
channels, the nine N at tt, ss and ff and the five N of each of the 30
mismatch samples at ss. At ff it came 16.13 to 16.96 cycles after start,
16.68 at N = 18 (44.08 ns), and a line through the nine N at ff gives 16.4
cycles and 0.24 ns, so the latency is whole ring cycles, spread by the
ring's phase when start rises, at every corner. The coarse part of N = 18
at ff, run by hand from that run's deck with the step, trtol and end of
commit b1099f3's bench (84 ps, 25 and 39.52 ns), held fb low to its end, and
run on to 52 ns it gave counter 0's edge at 44.29 ns. The early edge of
section 16.7 was not reproduced and its cause is not known.

The same hand runs showed that a coarse step does not pay at ff, where the
corner runs at -40 C. The table gives the analysis time of a channel's
first 36 ns at each step (decks of the 4046e2d run, on a loaded machine).

==============  ====  ===============  ===================
Corner          N     20 ps            twentieth, trtol 25
==============  ====  ===============  ===================
ff, -40 C       18    41 s             80 s
ff at 27 C      18    not run          13 s
tt, 27 C        16    31 s             12 s
ss, 125 C       16    36 s             8.6 s
==============  ====  ===============  ===================

At ff and -40 C the coarse run took 20188 Newton iterations and rejected
167 points where the fine one took 8858 and rejected one, and a 40 ps step
took 43 s, so no step above the bench's gains there.

A channel now hands over 13 estimated cycles after start, three before the
earliest edge of the record, and stops half a cycle past counter 2's
planned edge behind a latency of 17.5 cycles, with the 2 % of the estimate,
where the one-part run held 18 cycles and 2.5 more. Over the record the
ring ran 1.3 % slow to 0.5 % fast against its estimate, which leaves at
least 1.35 cycles after counter 2's edge. A run fails if counter 0's first
edge comes less than one cycle into the fine part, or if counter 2's comes
after the run's end, and each channel's note prints its latency. A corner
below 0 C runs its channels in one part, to the same stop.

The runs below are ``signoff sim signoff/jujumerge.toml merge --corner ff
--samples 0``, the same at ss, and ``--corner ss --samples 4 -j 1``,
schematic cells with the extracted vco_core, before on commit 4046e2d and
after on commit f4e2860, beside other benches on the machine. The table
gives each run's CPU seconds and figures, before and after.

=========  ===========  ===========  ===============  ================
Run        CPU before   CPU after    spacing_ps       sideband_dbc
=========  ===========  ===========  ===============  ================
ff         793 s        664 s        5.97 / 5.97      -79.50 / -79.50
ss         696 s        446 s        8.09 / 8.04      -80.90 / -81.32
sample 1   351 s        251 s        28.37 / 28.43    -69.55 / -69.43
sample 2   342 s        265 s        14.28 / 14.32    -74.77 / -74.83
sample 3   385 s        219 s        12.33 / 12.12    -76.51 / -76.87
sample 4   341 s        258 s        35.15 / 34.67    -66.13 / -66.18
=========  ===========  ===========  ===============  ================

The four samples took 993 s against 1419 s, 30 % less, and the nominal
run at ss 36 % less; over the 30 samples and three corners of a CI run
that is about 60 CPU-minutes. At ss every channel's spacing error moved by 0.48 ps
or less and its ring drift by 0.07 ps, against the 25 ps of the rows, and
the sidebands by 0.8 dB or less against more than 30 dB of margin. At ff
the run in one part gives the same edges as before and is 16 % shorter for
its earlier stop. Latencies over these runs came 16.13 to 17.37 cycles
after start (sample 2, N = 24). Over the four samples row spacing_error
read 55.16 ps against 55.64 ps.

At tt (``--corner tt --samples 0``, commit f4e2860) the bench took 446 s,
against 646 s in the CI run of commit 4046e2d on a fuller machine, and gave
spacing_corners 7.75 ps against 6.35 ps and sideband -79.40 against -77.95
dBc. Its channels moved by up to 1.96 ps (N = 21, 0.09 to 2.05 ps). The
coarse part's ring, 0.7 % slow, meets start about 0.1 ns later in its
cycle, and the one-part deck of N = 21 from that CI run with start 50 ps
later gave 1.72 ps, and that of N = 20 6.98 ps against 6.35 ps, so the move
lies within the bench's spread with the ring's phase at start.

17. Rows out of reach
=====================

Three rows of the specification are still missed after three recorded
attempts, and the analysis below shows why the present cells cannot meet
them. They stay on signoff/pending with their best figures. Each record
names its run.

17.1 Spacing error under mismatch
---------------------------------
Row spacing_error asks for 25 ps at 3 sigma over 30 mismatch samples at ss.
The merge bench measures it from the first edge of each counter (N = 16,
17, 22, 23 and 24 a sample), so it holds the ring's tap mismatch, the d2s,
the clock select, the counters and the merge gate together.

The records so far:

=====  ===================================================  ===========
Try    Change                                               Mean+3 sigma
=====  ===================================================  ===========
1      Schematic core, first d2s, 256-MOSFET engen           50.8 ps
       (CI run of commit 5e9facf)
2      Differential d2s candidate, 14.7 ps alone in the      not measured,
       d2s bench (section 11.3)                              slots lost
3      Drawn core with shielded stage tracks (CI run of      63.1 ps
       commit 59459b6, section 13.2)
now    Drawn core, tracks unshielded (CI run of commit       66.0 ps
       60ad030)
=====  ===================================================  ===========

The budget of datasheet section 7 adds 8 ps each for the taps, the d2s and
the select and counter paths as a root of squares, 4 ps for the merge gate
and 6 ps of systematic error. The d2s alone spread 19.5 ps in the same run,
and N = 24, where every counter runs from tap 0 through one converter and
the d2s term drops out, still spread 4.3 to 45.0 ps, so the select and
counter paths carry about as much again. Meeting the row needs a converter
at or under the 8 ps of its line (row d2s_spread, section 17.3) and select
and counter paths within their 8 ps. Neither is in the product, whose best
figure is the 50.8 ps of the schematic core.

17.2 Random jitter
------------------
Row jitter asks for 12 ps rms from 10 kHz to 50 MHz. The model bench's
estimate (section 15.1, datasheet section 10) gives 66.9 ps at tt and 60.7
to 66.9 ps over the corners, and the control path, the noise of vcobias and
the bias mirrors on vbp, carries 65.7 ps of it at tt. The records, all at tt
and N = 16 in the same estimate:

=====  ===================================================  ===========
Try    Change                                               Jitter
=====  ===================================================  ===========
1      The product's vcobias (model bench, commit 632281c)   66.8 ps
2      A: whole-stage replica, four times the mirror and     50.0 ps
       amplifier areas
3      B: A with RC filters on the band-current mirror        39.3 ps
       gates and on vref
=====  ===================================================  ===========

The ring's own thermal noise through its impulse sensitivity function is
12.1 ps at tt and 8.8 to 16.9 ps over the corners, so the row cannot be met
by the bias path alone. Thermal jitter of a ring at a given frequency and
swing falls as the square root of its current, so to bring the worst
corner's 16.9 ps under 8 ps, which leaves room for the rest of the row, the
ring would need about four times its current, while vcobias and vco_core
already take most of their 1.4 mW budget. The control
path also needs a df/dvbp well below the present -2.0 to -3.1 GHz/V, or
filtering of vbp inside the loop's lag budget. Neither A nor B is in the
product. The best figure is B's 39.3 ps, and the product's is 66.9 ps.

17.3 Converter spread
---------------------
Row d2s_spread gives the converters 8 ps of the spacing budget, as the
spread of two converters on one ring stage at 3 sigma over 30 mismatch
samples at ss. The records, from the d2s bench at ss:

=====  ===================================================  ===========
Try    Cell                                                 Spread
=====  ===================================================  ===========
1      The drawn cell, an AC-coupled self-biased inverter    19.5 ps
       on inn (CI run of commit 60ad030, extracted core)
2      Self-biased pair, AC-coupled self-biased second       14.7 ps
       inverter and dummy (section 11.3, schematic core)
3      Resistor-loaded input stage AC coupled into a         9.79 ps
       self-biased inverter (section 11.5, branch commit
       8c92c79, extracted core)
=====  ===================================================  ===========

The edge of any of these cells is set by the device that turns on for the
output edge, at the inverse of the slope at its gate, and the slopes that a
low-power stage can make at ss leave 0.3 to 0.4 ps/mV on its later devices.
The third cell's estimate from those sensitivities and the kit's matching
constants is 7.8 ps, and the two variants that bring it to about 8.0 ps draw
0.20 to 0.23 mW a converter against the 1.1 mW budget for six (section
11.5). The row therefore needs either more of the power budget or a stage
that holds its slope with less current. The best figure is the third cell's
9.79 ps, which is not in the product, and the product's is 19.5 ps.

18. Ring in the replica-bias form
=================================

Rows jitter, band_high at the crossings and the pump table (design review
L13, L17 and L19) are being reworked with the ring's symmetric loads biased
from the filter node, so that no amplifier drives the node the ring is most
sensitive to. This section records the study behind the new ring and the
cells drawn for it so far. None of it is in the product yet, whose figures
are those of sections 15 and 17.

18.1 Study of the ring's thermal part
-------------------------------------
The ring's thermal part was estimated with ``kicked_run``, ``held_noise`` and
``ring_parts`` of benches/jitter.py, called by hand on scratch netlists at
N = 24 and 16, with a loop of 2.5 MHz bandwidth (R 2 kOhm, C1 111 pF, C2
3.64 pF, 3 ns lag, pump current set for the bandwidth from the measured
gain). The cores are the extracted vco_core of commit e27be0c with its ring
devices and bank units repeated in the netlist, the wiring left as drawn,
and a fixed capacitor on every stage node. The bias ties vbp to vctrl
through 1 kOhm, and a half-stage replica sets vbn through an ideal amplifier
so that the replica's low level equals vctrl, so these figures hold the
ring's own noise only. They are model estimates on a scratch netlist, not
bench figures. The product's ring gives 10.20 ps in the same estimate at
tt, N = 24 (band 0, 0.806 V).

=====  ======================================  ======  ====  ======  =========  =========
Try    Ring (multiples of the drawn core)      Corner  N     vctrl   Core       Thermal
=====  ======================================  ======  ====  ======  =========  =========
1      Drawn core as it is, 2.2 MHz loop       ss      24    0.945   0.43 mA    18.3 ps
2      C: pair, loads, tails x2, bank x3,      ss      24    0.861   1.16 mA    10.15 ps
       100 fF fixed
3      D: pair x4, loads and tails x2, bank    ss      24    0.781   1.48 mA    6.87 ps
       x3, 100 fF fixed                        ss      16    0.874   1.11 mA    9.66 ps
                                               tt      24    0.904   1.43 mA    6.52 ps
                                               tt      16    0.883   1.65 mA    6.84 ps
                                               ff      24    0.887   2.74 mA    4.44 ps
                                               ff      16    1.009   1.87 mA    5.96 ps
4      D with tails of L = 4 um                ss      16    0.892   1.04 mA    10.62 ps
5      F: D x1.5 (pair x6, loads and tails     ss      16    0.898   1.54 mA    7.98 ps
       x3, bank x4, 150 fF fixed)              tt      24    0.924   2.00 mA    5.28 ps
=====  ======================================  ======  ====  ======  =========  =========

The wider input pair of D steers the tail fully and lifts the swing, which
is worth more than the same current in C. Longer tails lowered the current
that the replica settles at and lost more than their higher overdrive
gained. ss at N = 16 is the worst case, since the search leaves it near
0.87 V where the ring draws least, and it needs the current of F to hold
the 9 ps line of the jitter budget. At tt, N = 24, F's core draws 2.0 mA
(3.6 mW) against the present ring's 0.96 mW. With the vcobias of section
18.2 (0.57 mW at 0.9 V, tt) that puts the macro near 7.2 mW of the power
row's 8 mW, from the 3.97 mW of the last CI run.

The gain through vctrl is -1.3 to -2.0 GHz/V at the lock points of D
(-2.5 /V relative at tt, -1.9 /V at ss, N = 24, where the search
ends on band 0 and the lock point sits lowest). The filter resistor then
costs 2.6 ps at 2 kOhm with C1 and C2 unchanged, and 3.4 ps at today's
4 kOhm (linear loop of model/loopfilter.py with jitter.Loop.resistor), so
R is halved and the pump current falls to about 15 to 20 uA.

18.2 Cells drawn for it
-----------------------
The branches and branch commits named in sections 18.2 to 18.4 are
development work that is not part of this tree. Their sizes and devices are
given here so that the cells can be drawn again.

- vco_core, D's sizes (branch core2, commit 830f51a): tails of 8 fingers,
  input pairs of 16, loads of 4, bank units of 3.3 um, plate switches and
  holds tripled, and a fixed MIM of about 98 fF on every stage node. DRC,
  LVS and extraction pass (``signoff run signoff/vco_core.toml``), and the
  area is 8600 um2 against 4172. Every stage node carries 74 to 79 fF of
  wiring, twice the drawn core's. With today's vcobias its band 0 at the
  top of W reaches only 505, 641 and 775 MHz at ss, tt and ff, so row
  core_fmax needs the new bias, under which band 0 is fastest at the bottom
  of W. With the ideal-amplifier bias of section 18.1 its band 0 runs
  968 MHz at ss and 0.6 V and 773 MHz at tt and 0.9 V, and band 15 at ff
  and 1.2 V 231 MHz (stage nodes, scratch deck), so the fixed capacitor is
  to be trimmed by about the 40 fF of wiring that the larger cell added.
- vcobias in the replica-bias form (branch ring2, commit 39e11c8): vbp joins
  vctrl through a 1 kOhm res_high_po, and a complementary lvt pair compares
  a half-stage replica with vctrl and drives vbn through mirrors, with 3.4 pF
  on vbn as the dominant pole. On the drawn core of commit e27be0c the
  replica loop has 77 to 83 degrees of margin at 0.9 and 1.2 V, settles
  within 5 mV 173 to 377 ns after enable, and starts from a supply ramp at
  every corner. vbn carries 39 nV/rtHz at 1 MHz at tt.

The new vcobias holds the devices in the table below (W/L in um). Its
replica is a quarter of the scaled stage on branch ring2int and half of the
first cut's stage on branch ring2.

======================  ==========================  ==============================
Device                  Kit device, W/L             Use
======================  ==========================  ==============================
RP                      res_high_po 1/2             vctrl to vbp, about 1 kOhm
MRT, MRI                nfet 9/2 nf 2, 16/0.3 nf 4  replica tail, input held on
MRD, MRB                pfet_lvt 4.5/0.35           replica load diode and on vbp
MN1, MN2                nfet_lvt 4/2                input pair, replica and vctrl
MP1, MP2                pfet_lvt 4/2                complementary input pair
MUD, MUO, MSD, MSO      pfet_lvt 16/2 nf 2          mirrors that source into vbn
MDD, MDO, MPD, MPO      nfet 4/4                    mirrors that sink from vbn
MTN, MBM, MBP, MTP      nfet 8/2, pfet_lvt 8/2      pair tails, twice ib
MCN                     nfet 40/10 nf 2             3.4 pF on vbn, dominant pole
MIB, MNO                nfet 4/2, 1/0.15            ib diode, vbn off while en low
======================  ==========================  ==============================

The loop code for a falling ring is now in the tree. model/direction.py
takes the ring's direction from the sign of df/dvctrl over a band's
measured points and the pump's polarity from the macro netlist (the
detector's up and dn into the pump's up and dn, or crossed), refuses a pump
set against the ring, and the linear loop, the edge loop, the jitter loop,
the controller's plant and the band tables use the product of gain and
polarity. The band search's range check and vctrl interpolation, the
ring-gain level, the lag's sign check, the phase step's correction check,
the merge bench's operating point, the divider bench's fastest ring (band 0
at both edges of W, the faster taken) and the core bench's fastest band
follow that direction, and the vco and model benches read a slow ring over
a longer window where their first read holds too few stage crossings.
jm_ctrl takes the edge of W toward the slower ring as parameter
LEVEL_SLOWER (2'b01, the bottom of W, by default), and the logic bench
builds it a second time for a falling ring and locks the tt ring mirrored
about VDD/2 with the pump crossed. On the product's rising ring the model
bench at tt (bw_n16_mhz 2.6878, pm_n16_deg 55.446, bw_n24_mhz 2.517,
pm_n24_deg 56.177, jitter_ps 66.618, cold_lock_us 7.07, relock_us 3.48),
the divider bench at tt (56.25 %), the vco bench at tt (318.131 and
1039.17 MHz, overlap 85.5434 %, powerup 0.043907 %) and the core bench at
tt, ss and ff (1039.24, 845.552 and 1226.78 MHz) gave the figures of the
tree before it exactly (``signoff sim signoff/jujumerge.toml BENCH --corner
tt`` before and after, schematic cells with the extracted core), and the
logic bench passed its 23 cases. The merge bench places its ring-gain
points by a first guess of the gain whose sign follows the macro's pump.

18.3 What the new ring still has to answer
------------------------------------------
These hazards showed in the runs above and keep the new ring off main:

- The gain falls with vctrl, so the pump's polarity, the controller's
  range-end direction and every part of the loop code that assumes a rising
  ring must follow. The loop code does (section 18.2); the macro's pump and
  the controller's LEVEL_SLOWER are set when the ring lands.
- The tuning is steep: band 0 at the bottom of W runs 1.1 GHz at ss and
  2.2 GHz at ff (D). The counters must count 1.2 times the fastest ring
  (row divider_margin), and they reach about 1.16 GHz at ss today, so the
  fastest ring has to be capped, by the tails' largest current or by the
  bank, between 840 and about 970 MHz at ss and below the counters' reach
  at ff, or the counters made faster.
- With the drawn core's tails the replica cannot hold the swing below about
  0.75 V, and vbn is no longer much weaker than vctrl there (df/dvbn up to
  +4 GHz/V at the top of W on the drawn core), so the tails are sized with
  the ring and the replica's share of the control path is judged again.
- vbp follows the filter node, which is referred to vss, so supply noise
  reaches the loads one to one through VDD - vctrl. It is not in the
  estimate and was not measured.
- Over the corners the search leaves the lock point between 0.78 and 1.01 V
  (D), where the relative gain spans -1.9 to -2.8 /V. The bandwidth rows
  allow that only with the pump table set from the gain of each channel's
  locked band, and a wider bank would narrow it.

18.4 First runs of the joined cells
-----------------------------------
Branch ring2int joins the scaled core, the new vcobias with its replica cut
to a quarter of the scaled stage, the loop code of branch sign (pump
crossed, range-end edge of W toward the slower ring), a 2 kOhm filter
resistor and pump code 8 at every channel (commit 466f3e8 and its parents).
Two benches were run on it at tt, schematic cells with the extracted scaled
core:

- ``signoff sim signoff/jujumerge.toml model --corner tt`` found N = 24 in
  band 2, which runs 784.1 MHz at VDD/2 and 1274.6 to 278.8 MHz over W, and
  measured a gain of -1701 MHz/V and a lag of 20.1 ns at 0.8905 V. The lag
  is the tails following vctrl through the replica loop, whose crossover
  is about 6 MHz. The bench then stopped in the band ends of N = 16,
  where the ring at the slow edge of W makes fewer than the ten periods
  that its read window holds.
- ``signoff sim signoff/jujumerge.toml vco --corner tt`` stopped the same
  way at band 8 and 1.2 V (three stage crossings in the 18 ns it reads, four
  needed), after 2054 s of CPU against 904 s for the drawn core of the
  product, since the scaled core's extracted netlist is about twice as
  large.

The read windows of the benches must scale with the slowest ring, and the
CPU cost of the larger core is to be found in the benches' own time. Neither
run gave a row figure.

18.5 Second build of the joined cells
-------------------------------------
The cells were drawn again at F's sizes on development branches outside
this tree and joined with the loop code of section 18.2, the pump's up and
dn crossed in the macro, a 2 kOhm filter resistor and pump code 8 at every
channel.

- vco_core at F: tails 54/2 um in 12 fingers, input pairs 96/0.3 um in 24,
  loads 27/0.35 um in 6, bank units of 3.8 um with switches and holds four
  times as wide, and a fixed MIM on every stage node trimmed to the drawn
  wiring (87 fF on the p nodes, 83 fF on the n nodes). Each delay cell is
  drawn as two stacked halves on shared risers. DRC, LVS and extraction
  pass, the area is 10677 um2 against 4172, every stage node carries 98 to
  104 fF of wiring against 34 to 37 fF, and the extracted netlist holds 449
  devices against 335, since Magic extracts one device a finger.
- vcobias in the replica-bias form with the devices of section 18.2, the
  replica a sixth of one stage side (tail 9/2 um, input 16/0.3 um held on,
  load diode and vbp device 4.5/0.35 um), and vctrl filtered for the
  amplifier's reference by 290 kOhm of res_xhigh_po and 3.4 pF (160 kHz).
  The filter is bypassed while en is low and for about 300 ns after, so the
  reference settles inside the controller's 480 ns start-up wait. In
  schematic decks of vcobias with the schematic core the replica loop has
  80 to 87 degrees of margin at 0.9 and 1.2 V and every corner, vbn settles
  within 5 mV 131 to 421 ns after a supply ramp, the cell draws 0.445 mA,
  and vbn carries 70 nV/rtHz at 100 kHz and 36 nV/rtHz at 1 MHz at tt. At
  0.6 V the replica cannot reach vctrl and the tails saturate.

The vco bench at tt on the extracted core (``signoff sim
signoff/jujumerge.toml vco --corner tt``, 1196 s of CPU against 958 s for
the product) read band 0 at 1574.8 MHz at 0.6 V and 358.2 MHz at 1.2 V and
band 15 at 853.0 and 180.3 MHz. N = 16 locks in band 14 at 0.896 V and
N = 24 in band 4 at 0.905 V, with df/dvctrl -1205 and -1805 MHz/V,
df/dvbn +564 and +867 MHz/V and df/dvbp -407 and -582 MHz/V. The tails are
no longer the weak node. powerup_tuning gave 1.21 % against 0.5 %, at
band 0 and 1.2 V (362.5 MHz after power-up against 358.2 MHz from the
operating point), which was not traced.

The model bench at tt, with the step ceiling of benches/benchlib.py raised
to 2.6 GHz for the fast edge of W, measured -1207 and -1799 MHz/V (-2.26 and
-2.25 /V) with lags of 15.1 and 15.5 ns, and a pump of 20.2 uA at code 8.
Its jitter estimate from .noise and the impulse sensitivity function gave
the parts below (ps rms, 10 kHz to 50 MHz), and the bench then stopped in
the lock cases, whose rules still held code 13.

=====  ========  ========  ========  ========  ========  =========  ======
N      Ring      Ring      Control   Pump      Filter    Divider,   Total
       thermal   flicker   path      and pfd   resistor  reference
=====  ========  ========  ========  ========  ========  =========  ======
16     3.24      0.62      6.42      0.77      2.38      0.23       7.64
24     2.98      0.56      5.99      0.77      2.37      0.18       7.16
=====  ========  ========  ========  ========  ========  =========  ======

The control path is now the noise of the replica amplifier on vbn, reached
through df/dvbn. This core drew about 4.1 mA at tt and 0.9 V in band 0,
which with vcobias puts the macro over the power row, and its band 0 at
the fast edge of W ran over the counters' reach, so it was halved (section
18.6).

18.6 Ring halved with the tails kept
------------------------------------
In development decks of the extracted core with the schematic vcobias, bias
and six converters and vctrl held through 1 kOhm, F ran band 0 at the fast
edge of W at 1164 MHz at ss, 1573 MHz at tt and 2226 MHz at ff, and drew 4.14 mA at tt and 0.9 V in band 0. That is
over the counters' reach divided by 1.2 at every corner (1163.7, 1623.9 and
2377.3 MHz at ss, tt and ff, datasheet section 2) and about twice the
2.6 mA that the power row leaves for the core and vcobias.

The halved core has half of F's loads (13.5/0.35 um) and input pair
(48/0.3 um), bank units of 3.1 um and a fixed MIM of 3.1 by 9.6 um (9.3 um
on the n node), and keeps F's 54/2 um tails. The replica in vcobias follows
the stage (MRI 8/0.3 um, MRD and MRB 2.25/0.35 um, MRT unchanged). DRC, LVS
and extraction pass (``signoff run signoff/vco_core.toml``), and the area
is 8976 um2.

The table below gives the new ring in the same decks. The lock level is
interpolated over 50 mV steps in the band that search_band of model/plan.py
picks from the sixteen bands at VDD/2, and the currents (core, then
vcobias) are read at that level. At ss, 1.71 V, -40 C band 15 stops at
1.2 V.

============  ====================  ====================  ============================  ============================
Corner        Band 0 (MHz) at       Band 15 (MHz) at      533.3 MHz: band, vctrl,       800 MHz: band, vctrl,
              0.6 / 0.9 / 1.2 V     0.6 / 0.9 / 1.2 V     core and vcobias (mA)         core and vcobias (mA)
============  ====================  ====================  ============================  ============================
tt            1282 / 807 / 306      679 / 403 / 157       8, 0.896 V, 2.37, 0.30        0, 0.903 V, 2.05, 0.30
ss            951 / 599 / 226       467 / 280 / 111       3, 0.871 V, 1.63, 0.23        0, 0.741 V, 2.25, 0.26
ff            1839 / 1218 / 516     1061 / 658 / 279      15, 0.989 V, 3.71, 0.38       7, 0.943 V, 3.53, 0.40
ss -40 C      798 / 278 / none      355 / 123 / none      0, 0.750 V, 1.53, 0.20        no lock in W
ss 1.89 V     1196 / 854 / 439      591 / 402 / 205       7, 0.942 V, 2.41, 0.30        0, 0.939 V, 2.25, 0.30
============  ====================  ====================  ============================  ============================

Band 0 at the fast edge of W stays under the counters' reach over 1.2 at
ss, tt and ff, and band 15 at the slow edge of W runs 279 MHz at ff against
507 MHz. That is not enough for row divider_margin. ``signoff sim
signoff/jujumerge.toml divider --corner tt`` on this core found the same
fastest ring (1282.5 MHz at 0.6 V), passed at 1522.9 MHz, failed at
1763.4 MHz (N = 17 one clock cycle off) and gave margin_pct 18.75, under
the 20 % of the row. The bench halves its ratio three times from 1 and
2.5, so the row needs the ring to pass at 1.375 times itself, and band 0 at
the fast edge must come down by about 8 % at tt, and likely at ss and ff as
well. Two ways were tried on the drawn core and not kept: bank units of
3.3, 3.6 and 3.7 um left six stray nfets on the stage nodes and failed LVS,
and a 64 um pair ran band 0 at 1201 MHz at tt but gave no ring at ss and
1.2 V in the core bench of ``signoff run signoff/vco_core.toml``. The core
and vcobias draw 2.35 mA in lock at 800 MHz at tt. At ss,
N = 16 the core draws 1.63 mA at a stage swing of 0.44 V, against the
1.54 mA of the study's F. The study's F and the drawn F differ in current
by about two at the same point, so the thermal part is to be estimated
again on this core. The swing at ss, 1.71 V, -40 C is 0.59 V at the lock of
533.3 MHz.

At ss, 1.71 V, -40 C band 0 reaches only 798 MHz, so 800 MHz does not lock
in W. The table below gives band 0 at the fast edge of W at ss and at that
crossing for the variants tried (F's extracted netlist with its devices
and capacitors scaled in the netlist and F's wiring kept, except the last
two rows, which are drawn).

=========================================  ==========  ==========  =====
Variant                                    ss (MHz)    -40 C       Ratio
=========================================  ==========  ==========  =====
F as drawn                                 1164        966         0.830
F, tails x1.5                              1193        1012        0.849
F, tails x2.5                              1208        1062        0.879
F, input pair x2                           922         757         0.821
F, loads x0.75                             954         790         0.828
Half F (pair, loads, MIM), tails x1.25     898         774         0.862
Half F, tails x2                           920         802         0.872
Half F, tails x3                           939         815         0.867
Half F, tails x2, loads of L = 0.5 um      801         600         0.749
Half F, tails of L = 1 um                  901         756         0.839
Drawn, 2.7 um units, 5.2 um fixed MIM      1059        918         0.866
Drawn, 3.1 um units, 9.6 um fixed MIM      951         798         0.839
=========================================  ==========  ==========  =====

The counters hold band 0 under about 960 MHz at ss, and the band plan asks
840 MHz at -40 C, a ratio of at least 0.875. Wider tails raise it, and
capacitance, longer loads and a wider pair lower it; no variant reached it
with margin, so the crossing misses by 5 %. A clamp that holds vbp above a
level only slows the ring, so it cannot lift the crossing, and the locked
corners meet their caps without one; none was drawn. Nothing limits the
ring when vctrl falls below W, which the loop's first swing may do, and
that is not checked.

18.7 Loop and jitter of the halved ring
---------------------------------------
The halved core and its vcobias were run through the model bench at tt, ss
and ff (``signoff sim signoff/jujumerge.toml model --corner tt,ss,ff`` on a
development tree outside this one: schematic cells with the extracted
halved core, the pump crossed, R = 2 kOhm, pump code 8 at every channel,
the step ceiling raised to 2.6 GHz). The table gives the bench's figures.

======  =======  =======  =======  =======  =========  =========  ======
Corner  bw N16   pm N16   bw N24   pm N24   Cold lock  Relock     Jitter
        (MHz)    (deg)    (MHz)    (deg)    (us)       (us)       (ps)
======  =======  =======  =======  =======  =========  =========  ======
tt      2.907    50.29    2.856    50.33    7.58       3.14       11.68
ss      2.434    54.01    1.492    54.29    9.80       5.47       11.91
ff      3.332    45.56    3.118    46.03    7.88       4.11       11.43
======  =======  =======  =======  =======  =========  =========  ======

The jitter estimate, from .noise and the impulse sensitivity function, is
under the specification's 12 ps at every corner, by 0.09 ps at ss. Its parts
at N = 16 are below (ps rms, 10 kHz to 50 MHz).

======  ========  ========  ========  ========  ========  =========  ======
Corner  Ring      Ring      Control   Pump      Filter    Divider,   Total
        thermal   flicker   path      and pfd   resistor  reference
======  ========  ========  ========  ========  ========  =========  ======
tt      4.93      1.23      10.19     0.80      2.47      0.24       11.68
ss      6.55      0.91      9.39      1.01      2.98      0.28       11.91
ff      4.20      1.46      10.31     0.63      2.04      0.23       11.43
======  ========  ========  ========  ========  ========  =========  ======

The ring's own thermal part is within its 9 ps line at every corner, and
the control path, the replica amplifier's noise on vbn through df/dvbn,
carries most of the total, against 6.4 ps for F (section 18.5). Three rows
that the product meets miss here: bandwidth_n16 and bandwidth_n24 at ff
(3.33 and 3.12 MHz against 3), and both phase margins at ff (45.6 and
46.0 degrees against 50), where the replica loop's lag of 16 to 17 ns takes
the phase. At ss, N = 24 locks in band 0 at 0.740 V, where the relative
gain falls to -1.37 /V and the bandwidth to 1.49 MHz, just under the row's
1.5. A flat pump table cannot hold both ends, so the table of each N must
come from its locked band's gain (design review L19), the band plan must
leave ss's N = 24 away from the fast edge, and the lag must shrink, which
asks for a faster replica loop with a quieter amplifier, since the same
node now sets most of the jitter. The bench took 870 to 1352 s of CPU a
corner. None of this is in the product.

18.8 What the halved ring still has to answer
---------------------------------------------
The halved ring meets the jitter row in the estimate and leaves the power
row room, and these points keep it off the product:

- Row divider_margin at tt gave 18.75 % against 20 % (section 18.6), so
  band 0 at the fast edge of W must come down by about 8 % at every corner,
  or the counters must reach further.
- At ss, 1.71 V, -40 C band 0 reaches 798 MHz at the fast edge, so 800 MHz
  does not lock in W there (pending key crossings).
- The bandwidth and phase margin rows miss at ff, and the bandwidth at ss,
  N = 24 sits at the row's floor (section 18.7). This asks for the pump
  table of design review L19 and for a band plan that leaves N = 24 at ss
  away from the fast edge.
- The control path, the replica amplifier's noise on vbn, carries about
  10 ps of the 11.4 to 11.9 ps. Its amplifier needs less input noise, and
  its loop a shorter lag for the phase margin at ff.
- powerup_tuning gave 1.21 % on F at tt and was not traced, and the
  halved ring has not been run in the vco, divider (except tt), merge, d2s
  or loop benches, nor in make crossings.
- The step rule of benches/benchlib.py takes the fastest ring of any corner
  as 1.4 GHz, and band 0 at the fast edge of W runs 1839 MHz at ff.

18.9 Divider margin, power-up tuning and step rule of the halved ring
---------------------------------------------------------------------
The divider bench now asks the row's question in the same four clock runs.
After the ring's own clock it runs 1.2 times the ring; a pass halves the
interval from 1.2 to 2.0 twice, a fail that from 1.0 to 1.2, and a ring
that fails halves from 1.0 down toward 0.4. margin_pct is the highest
passing ratio less one, a lower bound, and the bench names the lowest
failing clock beside it. The bisection from 1 to 2.5 that it replaces could
give only multiples of 18.75 %. The step rule of benches/benchlib.py takes
2.0 GHz, 8 % over the fastest ring of tt, ss and ff, in place of the 2.6 GHz
study setting, and the divider and vco benches stop on a faster ring.

The table below gives ``signoff sim signoff/jujumerge.toml divider --corner
tt``, then ss and ff, on this ring (schematic cells with the extracted
core). Every corner meets row divider_margin at 20 %, so the fast edge of W
was left as it is.

======  ============  ==============  ==============  ==========  ==========
Corner  Fastest ring  Highest pass    Lowest fail     margin_pct  CPU
======  ============  ==============  ==============  ==========  ==========
tt      1283.2 MHz    1539.8 MHz      1796.5 MHz      20          451 s
ss      950.7 MHz     1140.9 MHz      1331.0 MHz      20          597 s
ff      1845.1 MHz    2214.1 MHz      2583.1 MHz      20          460 s
======  ============  ==============  ==============  ==========  ==========

Every failing clock had a counter one clock cycle off: N = 17 at tt, N = 16
and N = 24 at ss, N = 16 and N = 17 at ff.

The vco bench was run at tt, ss and ff (``signoff sim
signoff/jujumerge.toml vco --corner tt`` and so on, schematic cells with
the extracted core). Its figures are in the table below; the ss row is from
the run after the reading window was mended (below), and every run printed
df/dvctrl, df/dvbn and df/dvbp at the lock points of N = 16 and 24.

======  ========  =========  ========  ==========  ===================  ======
Corner  fmin      fmax       Overlap   Power-up    Power-up at 1.2 and  CPU
        (MHz)     (MHz)      (%)       (%)         0.6 V (MHz)
======  ========  =========  ========  ==========  ===================  ======
tt      156.72    1283.04    97.94     4.46        306.3, 1225.8        1262 s
ss      110.46    950.27     97.86     8.58        226.0, 868.8         1358 s
ff      278.62    1844.88    97.60     2.57        518.3, 1797.5        1211 s
======  ========  =========  ========  ==========  ===================  ======

The sensitivities at the lock points are in the next table (MHz/V).

======  ====  ====  ========  =========  =========  =========
Corner  N     Band  vctrl     df/dvctrl  df/dvbn    df/dvbp
======  ====  ====  ========  =========  =========  =========
tt      16    8     0.8953 V  -1285      +1234      -172
tt      24    0     0.9040 V  -1901      +1816      -272
ss      16    3     0.8731 V  -1171      +901       -306
ss      24    0     0.7320 V  -1105      +320       -741
ff      16    15    0.9939 V  -1350      +1576      -52
ff      24    7     0.9425 V  -1905      +2067      -161
======  ====  ====  ========  =========  =========  =========

Row powerup_tuning misses at every corner, for two reasons that scratch
decks of the bench's power-up circuit at tt found (the sign-off's cells and
header, extra nodes saved):

- The replica amplifier in vcobias compares the replica with vctrl through
  the 290 kOhm and 3.4 pF reference filter, whose bypass ends about 300 ns
  after enable. When vctrl steps from 1.2 to 0.6 V, as the power-up run
  does and as the controller's range-end preset does, the reference follows
  with a time constant of about 1 us: 200 ns after the step it is at
  1.024 V, vbn at 1.106 V against 1.346 V from the operating point, and band
  0 reads 1225.8 MHz against 1283.0 MHz (4.46 %). With the filter resistor
  replaced by 1 kOhm in the scratch netlist the same reading gave 1283.0 MHz.
  The remedy lies in vcobias: a reference that settles within the
  controller's 160 ns wait, or a bypass that the controller's preset also
  closes.
- Band 0 at 1.2 V reads 306.3 MHz after power-up against 305.0 MHz in the
  table (0.42 %), and 306.8 MHz with the reference unfiltered (0.59 %). The
  table reads three periods from 30 ns after the operating point, while the
  idle plates of stage 0 rise from 1.55 V to about 1.75 V under the ring's
  swing, and an operating-point run held for 600 ns settles at 306.9 MHz
  after about 150 ns with vbn, vbp and the replica steady to 0.1 mV. The
  hold reference (nfet 0.42/8 um off vbn) was sized for the product's vbn;
  in this ring vbn sits at 0.78 V at 1.2 V and tt, where the holds are
  weakest. With that device at L = 2 um in the scratch netlist the same run
  settled within 50 ns and the table's read came within 0.27 % of it, but
  band 0 at 1.2 V ran 328.9 MHz against 306.9 MHz, so the holds' size moves
  the band table as well and is to be chosen with it; the core was not
  changed.

At ss the first reading ran past the band step: six periods of band 0 at
1.2 V (224.5 MHz) take 26.7 ns and the plates fell 20 ns after the reading
began, so the bench read 200.7 MHz (10.6 %). The bench now ends each
reading before the next step, which fails rather than reads across it, and
the band steps come 40 ns later; ss then reads 226.0 MHz against 224.5 MHz
(0.64 %), and its miss is the reference filter's 8.58 % at 0.6 V.

18.10 Loop of the halved ring with the reference filter mended
--------------------------------------------------------------
The replica amplifier's reference was vctrl through 290 kOhm into MCF, a
pole near 320 kHz, so about half of the ring's gain reached the output only
below the loop bandwidth. In the model bench's step runs of section 18.7
the ring reached -784 of its static -1280 MHz/V 80 to 160 ns after a step
of vctrl at tt, N = 16, while the linear loop took the static gain at every
frequency; the bandwidths and phase margins of section 18.7 were therefore
those of a loop that the circuit did not have. A model fitted to those step
records puts that loop near 1.7 MHz and 31 to 38 degrees at tt (estimate
from the model, not a bench figure).

RF became res_high_po 1/4 um (1.68 kOhm at tt), a reference pole near
60 MHz, and the bypass and start-delay devices went, since the reference
now settles in nanoseconds. The model bench now refuses a ring whose step
gain lies more than 10 % from its static gain, since one lag then does not
describe the control path; the ratio is 0.99 to 1.01 at every corner. The
filter and pump were then set for the ring's lag of 12 to 21 ns: C1 of 140
MIM units (255 pF at tt, about 126000 um2 against 54900 um2) and R1 of
1.50 kOhm at tt move the zero from about 680 to 420 kHz, and the pump table
gives code 11 to N = 16 to 23 and 12 to N = 24. The model bench measures
the pump at each channel's code and uses it for that channel's loop and
jitter.

The table gives ``signoff sim signoff/jujumerge.toml model --corner tt``,
then ss and ff, on that tree (schematic cells with the extracted halved
core; MHz, degrees, ps and us).

======  =======  =======  =======  =======  ======  =========  =======
Corner  bw N16   pm N16   bw N24   pm N24   Jitter  Cold lock  Relock
======  =======  =======  =======  =======  ======  =========  =======
tt      2.600    60.11    2.814    59.85    11.36   8.11       3.26
ss      2.237    60.94    1.444    63.20    11.79   8.98       4.66
ff      2.891    59.03    2.951    59.06    10.79   7.91       4.04
======  =======  =======  =======  =======  ======  =========  =======

Every row of the model bench is met except bandwidth_n24 at ss, 1.444 MHz
against 1.5. At ss, N = 24 locks in band 0 at 0.740 V, where the relative
gain is -1.37 /V against -2.18 to -2.53 /V at the other lock points; for
every C1 and C2 that keep 50 degrees at ff, the bandwidth at ff over that at
ss comes to 2.0 or more at N = 24, the ratio of the row's own limits, so no
pump code or filter holds both while N = 24 locks there. Design review L19
holds at tt and ff (N = 16 and 24 within 8 and 2 %) and not at ss. The row
needs the lock of N = 24 at ss where the relative gain is about -1.65 /V or
more, which asks for a ring faster at ss against the counters' 1.2 times
(section 18.9) or a steeper curve at the fast edge of W. The jitter's
control path, the replica amplifier's noise on vbn, is still 9.4 to 10 ps,
and a quieter amplifier was not tried. The logic bench passed its 23 cases
with the new table, and the fault dac_bit3_doubled was not run on it.

18.11 Transistor benches of the halved ring
-------------------------------------------
The loop, merge and d2s benches were run on the halved ring before the
reference filter of section 18.10 was mended (``signoff sim
signoff/jujumerge.toml loop --corner tt`` and so on, schematic cells with
the extracted core, pump code 8, R = 2 kOhm). At ff the macro fit's chord
put the lock level 0.264 % off the channel, so the phase-step run drifted
23 ps a cycle and read a static error of 140 ps; the bench on that tree now
reads the ring's period from counter 0's first two edges and, when it lies
more than 0.02 % off, moves the level by one gain step and runs the first
edges again, at 130 to 260 s more CPU a corner. The table gives the loop
bench's figures, the ff row after that change.

======  ========  =========  ===========  ===========  ========  ======
Corner  lock_ps   Lock (us)  Phase error  model_err    Power     CPU
======  ========  =========  ===========  ===========  ========  ======
tt      3.834     1.273      39.65 ps     19.05 %      6.865 mW  1448 s
ss      1.355     2.873      88.73 ps     20.49 %      6.744 mW  1683 s
ff      5.347     3.613      43.27 ps     13.97 %      10.58 mW  2466 s
======  ========  =========  ===========  ===========  ========  ======

Row power, judged at tt, is met with 1.1 mW to spare and misses its 5 mW
stretch; the ring, vcobias and six converters draw 3.13 to 3.28 mA at
534 MHz and tt in the d2s bench. Row model_agreement misses at ss by
0.49 %: the edge model takes the ring's static gain, and with the filtered
reference the ring gave only 58 to 79 % of it at loop rates; the edge model
run again with the gain scaled to 0.79 gave 12.4 % at ss. The mended
reference of section 18.10 removes that gap and the bench was not run
again on it. The static phase error still starts from the behavioural
run's final error (design review L18). The merge bench at tt gave
spacing_ps 4.361 and sideband -75.9 dBc (730 s), and the d2s bench at tt
15.93 ps with the converters settled 174 ns after the supply ramp, inside
the controller's 480 ns start-up wait. make crossings was not run on the
halved ring; its CPU is estimated at about 16000 s.

The logic bench on that tree failed 22 of its 23 cases: the controller's
plant takes the crossed pump from the macro but its tt band table is the
rising ring's, so every case but the falling-ring case stops, and
jm_ctrl's LEVEL_SLOWER stays 2'b01 where the falling ring needs 2'b10.
Fourteen unit tests of the tree assume the straight pump. These and row
bandwidth_n24 at ss (section 18.10), row powerup_tuning at every corner
(section 18.9) and the crossings keep the halved ring out of the product.

19. Static phase error at 125 C
===============================

19.1 Preset switches leaking into the filter
--------------------------------------------
The preset's top switches were four single PMOS of 96 um at L = 0.15 um,
each from VDD through its preset units to vctrl or vc1, held off with the
gate at VDD. At 125 C their subthreshold current reached the filter, and
in lock the pump must remove it every cycle, so fb settles ahead of ref by
the idle current over Icp times the reference period. The pump bench now
prints that current (idle_na, an operating point at VDD/2 with the pump
enabled and the detector in reset). On the old cell it read 1285 nA at
tt_hot (tt, 1.8 V, 125 C), 6435 nA at ff_hot_low, 7792 nA at ff_hot_high
(ff, 1.89 V, 125 C), 170 nA at ss and 197 nA at ss_hot_high, against
2.9 nA at tt and under 0.2 nA at ff and ss_cold (``signoff sim
benches/crossings.toml pump --corner C`` on commit b209f93's benches with
the cell of df2ae4e). At code 13 that is 415 to 2063 ps of offset at the
hot corners with typical or fast transistors. The loop bench stopped there
at its first macro fit, where vctrl moved 3.4 mV at tt_hot, 16 mV at
ff_hot_low and 19 mV at ff_hot_high with the pump off (``signoff sim
benches/long.toml loop --corner C``). Sign-off runs 125 C only with slow
transistors, where the loop still held its static error, and no bench
printed the current into the filter, so nothing caught it.

Each top switch is now a stacked pair of 192 um PMOS, 10 Ohm each, so that
a leg keeps its 20 Ohm and the levels their ratio. A 1/1 um NMOS holds the
pair's middle node at vss while the switch is off, so the device on the
filter side has its gate a whole vctrl above its source, and the upper
device's current goes to vss. A first cut with 96 um in each half and
bottom switches halved to 14 um for the same 40 Ohm doubled the level
errors (vc1 at VDD/2 -10.3 mV at tt and -28.2 mV at ff against -5.6 and
-14.7 mV), since the errors follow the difference of the two sides'
on-resistance. The fourfold gate load of the wide pairs opened the top
switches about 0.2 ns after the bottom ones and moved vctrl 13 mV at
release (5.8 mV before). The preset stage (96/48 um) and the pass gates
doubled, and the bottom-gate inverter went to 1.75/1.75 um so that its
slower fall matches the pairs turning off. With that the pump bench reads
-1.35 to 0.003 nA of idle current over tt, ss, ff and all eight crossings,
the preset levels within 1.1 mV of the old cell's at every corner run
(within 0.1 mV but for the low level at the two fast hot crossings, which
the old cell's leakage had pulled up), and the largest move of vctrl after the release 4.1 mV at tt (5.8 before),
12.6 mV at ss (9.9), 10.4 mV at ff (11.4) and 42.9 mV at ff_hot_high
(40.2). The planted fault preset_clamp_filter_side draws the clamp on the
filter side of the vctrl pair and gives -110595 nA at tt on row pump_idle.

19.2 Static error read from its seed
------------------------------------
The loop bench read the static phase error over 3 cycles of the transistor
step run, which starts at the settling run's final error and settles over
about a microsecond, so the figure was mostly its seed (design review L18).
The row now takes the settling run's own final mean, and ``make
settle-held`` holds the whole transistor macro in lock from that error for
90 reference cycles, reading the mean of the last 30 and refusing a run
whose mean still moves by more than 3 ps between the last two 15-cycle
windows. On the mended pump these held runs settled 10 to 30 ps more
negative than their seeds: -26.2 ps at tt against -6.5 ps, -25.5 ps at ss
against +4.2 ps, -12.7 ps at ff against -0.5 ps, -24.9 ps at tt_hot and
-23.4 ps at ff_hot_low (``signoff sim benches/long.toml held --corner C``
on commit b209f93, the bench that benches/held.toml now names loop). At
ff_hot_high, where the ring's gain is lowest (243 MHz/V), the 90 cycles
did not settle: the error rose from +1 to +69 ps over 27 cycles and came
back to -7.6 ps, still moving 2.4 ps a cycle, because the filter started
2.2 mV off the level that the transistor macro locks at. HELD_CYCLES
lengthens the run there.

Part of the gap is the stand-in's merged edge. It rose in 60 ps from 10 to
90 %, where the macro's merged edges rise in 112 ps at tt (first-edges
run). The settling deck of the tt run above, rerun by hand with a 112 ps
edge, settled at -17.75 ps instead of -6.5 ps, and the remaining 8 ps was
not traced. The stand-in now takes the rise time that the bench measures
on the first-edges run at its corner (measure.rise_time), and the loop bench
gives -17.5, -24.6 and -9.5 ps at tt, ss and ff against held runs of -26.2,
-25.5 and -12.7 ps. Held runs seeded that way at ss_cold, ss_hot_high,
ff_cold_low, ss_low_rc and ff_high_rc settled 3.4 to 13.6 ps beyond their
seeds, the worst -54.4 ps at ss_cold, and ff_hot_high settled at -13.7 ps
in 210 cycles (jujumerge datasheet, section 5.1).

20. Loop bandwidth at 125 C
===========================

20.1 The load diode taking the whole tail
-----------------------------------------
The model bench ran only at tt, ss and ff, where 125 C comes with slow
transistors. Run at the hot crossings (``signoff sim
benches/crossings.toml model --corner C`` on commit 98ab6a5) it gave a
bandwidth of 1.189 and 1.183 MHz for N = 16 and 24 at ff_hot_high (ff,
1.89 V, 125 C), 1.458 and 1.456 MHz at ff_hot_low and 1.528 and 1.571 MHz at
tt_hot, against at least 1.5 MHz, and 10.72 us of relock at ff_hot_high.
Phase margin held (54.1 to 59.6 degrees). The ring's gain at lock was
173 MHz/V (0.324 /V) at ff_hot_high and 245 MHz/V (0.459 /V) at tt_hot,
against 0.65 to 0.78 /V at tt, ss and ff, while the pump code is 13 for
every channel and corner.

The replica held the low end of the swing at 0.695 VDD. At the operating
point (ring alone, vctrl 0.9 V, band 0, decks run by hand) the replica's
lvt load diode carried 24 % of the replica tail at tt, 26 % at ff, 30 % at
ss and 2 % at ss_cold, but 63 % at ff_hot_high, where vbp sat at 1.46 V and
the device on vbp was nearly off. With the diode carrying the tail the load
is a diode, whose conductance grows as the root of the current, so the
ring's frequency stopped following its current. Over ±30 mV about 0.88 V
(same decks, six converters and 20 fF on each output) the current of the
core rose as fast in relative terms at every corner (0.59 to 0.68 /V), but
the frequency rose 1.18 times as fast as the current at tt and only 0.59
times at ff_hot_high.

The swing reference is now 0.27 VDD (RT 80 um, RB 216 um of res_high_po),
so the device on vbp keeps a share of the tail at every corner. At the
same operating point the replica's diode now carries 16 % of its tail at tt,
1 % at ss_cold and 53 % at ff_hot_high (vbp 1.41 V), so the fast hot corner
is eased rather than cured, and its gain stays the lowest (0.45 /V). The
smaller swing makes the ring faster for its current, so R_v went from 70
to 75 um and the band mirror from 8 to 7.4 um, 7 % less current, which
keeps band 0 above 800 MHz at ss. Two other forms were run in the same
decks and not taken. A swing of 0.25 VDD with 11.5 % less current gave
1.84 and 1.77 MHz at ff_hot_high, 1.77 and 1.67 MHz at ss_cold and 2.29 and
2.11 MHz at tt (model bench by hand), but band 15 at 0.6 V ran 538 MHz at
ff_cold_low against the 533.3 MHz that band_low allows. A swing set by an
lvt diode that carries a quarter of the replica tail, which fixes the
diode's share, made the swing grow with the current: the relative gain
fell to 0.36 to 0.63 /V and band 15 at 0.6 V ran 632 MHz at ff_hot_high.

The model bench at tt, ss and ff and at every crossing (``make crossings``)
now gives the figures of jujumerge datasheet, sections 4 and 9.

20.2 The new swing at the crossings
-----------------------------------
With the swing at 0.27 VDD the model bench gives 1.66 to 2.91 MHz of
bandwidth over tt, ss, ff and the seven crossings where it finished, the
lowest at ff_hot_high (1.66 MHz for N = 16 and 24) and the highest at ff for
N = 16, where band 15 locks at 0.77 V. Against the old cell, ff_hot_low went
from 1.46 to 1.82 MHz, tt_hot from 1.53 to 2.04 MHz, ff from 2.75 to 2.91
MHz and tt from 2.68 to 2.45 MHz. The band ends moved with the faster ring
at cold: band 15 at 0.6 V runs 505.0 MHz at ff_cold_low (445.6 before),
and band 0 at 1.2 V 830.9 MHz at ss_hot_high, where it gave 799.0 MHz
against the 800 MHz of band_high before. The power-up tuning at ff_high_rc
fell from 0.666 to 0.189 %.

Four misses remain at the crossings and are not mended. At ss_cold the
model bench stopped in its jitter estimate for N = 24, where the double kick
gave +27 % against the single kicks. The ring's stage node there swings
171 mV in that estimate for N = 16, against 253 to 313 mV at tt, ff,
ff_hot_high and ff_high_rc, and the model bench was not run at ss_cold before the change, so whether
the old swing passed there is not known. At ss_low_rc the relock from N = 17
to 16 ends on band 15 and takes the range-end count, 8.57 us against 6 us.
At ss_hot_high the divider bench stopped with a time step too small in its
deck of N = 24 at the fastest ring, 830.8 MHz, where it met the row with
93.75 % before. At ss_cold the power-up tuning is 0.560 % against 0.5 %
(0.340 % on the old cell, read on the stage nodes). At ss_cold the
counters now divide up to between 907 and 990 MHz (the divider bench's deck
of N = 24 at those clocks, run by hand with the drive that the bench
measured at the fastest ring; the old cell was not run at those clocks),
so the band search there, which counts band 2 at about 907 MHz for N = 24,
keeps little room. The held runs of
jujumerge datasheet, section 5.1, were made on the old cell and were not
repeated.

20.3 Mismatch samples past the swept bands
------------------------------------------
A mismatch sample of the merge bench swept bands 0 and 5 only, since on the
old swing every channel at ss lay in those bands. On the 0.27 VDD swing the
ring at ss is faster, N = 16 locks in band 4 at ss without mismatch, and in
the CI run of commit af592ed samples 2, 11 and 24 stopped with "a 533.3 MHz
ring is slower than band 5, the slowest swept", so rows spacing_error and
sideband_mismatch had no value from 3 of their 30 samples. A sample now
sweeps bands 0, 5 and 10. Channels in bands 0 to 5 interpolate over the
same two points as before, so their figures do not move. Run again with
the wider sweep (merge bench at ss with 30 samples, commit 1d58559), all 30
samples placed their counters, and the three that had stopped chose band 5
for N = 16 at 536.0 to 545.5 MHz.

21. Sign-off time
=================

21.1 Fault runs one corner after another
----------------------------------------
The CI run of commit 7fd6328 on a clean clone was stopped at the 7200 s
that CI allows, and that of commit af592ed took 7011 s (spec check 4715 s,
faults check 2219 s). The faults check runs each planted fault's rows in a
sign-off of its own, one corner after another, so the pump-code fault runs
the model bench at tt, ss and ff in turn while most of the machine's cores
are idle, and the model bench ran two decks at a time in four rounds
(blocks, band table and lock points; lag and jitter runs; latency runs;
lock cases). During the spec check, benches of eight to twelve decks at
once on 8 cores printed 1.6 times the CPU seconds of the same bench alone
(vco bench at tt, 1289 s beside other benches against 802 s alone).

A bench now always runs up to two decks at once and starts more only while
the machine runs fewer ngspice processes than it has cores
(benches/benchlib.py, DeckSlots). The model bench starts every deck as
soon as the runs that it needs have finished, so the lag and ring noise runs
of a channel go beside each other after its lock point, and the band table
runs each edge of W as a deck of its own, as does the vco bench's table.
The sign-off does not start the benches in the order of the
configuration: with loop listed first, the CI run of commit 3e79dd7 began
with the vco and loop benches and then the merge bench's mismatch samples,
the order in which the rows of the limits name them. Run alone at tt
(``signoff sim signoff/jujumerge.toml model --corner tt`` and the same for
vco, commit of this section), the model bench took 229 s and the vco bench
267 s against 448 s, with the same CPU time, and every figure and table
line that they print was the same as before.

The CI run of commit 3e79dd7 on a clean clone with an empty HOME then
took 4730 s: the spec check 4029 s and the faults check 649 s against
4715 and 2219 s, with the same figures as the run of commit af592ed and
all 30 mismatch samples placed. Its benches printed 434 CPU-minutes in the
spec check (merge bench 198, of which the mismatch samples 166, loop
97, vco 54, model 41, divider 32, flow 7, d2s 5) and 42 in the faults
check, about twice the 240 CPU-minutes that CI aims at. On a machine with
two cores that would not finish within the two hours, so the aim stays on
signoff/pending as row ci-time. The CI run of commit f710ebe took 4367 s
(spec check 3648 s, faults check 663 s, 435 CPU-minutes) with the same
table of figures.
