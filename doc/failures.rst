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
