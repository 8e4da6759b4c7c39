==============================
jujumerge design review record
==============================

1. Findings on the plan
=======================

The plan was broken by reading and calculation before any circuit was drawn.
Each finding below is a case worked through the plan, with the change made
and the run that covers it. A finding marked "not built yet" names a part
that is on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Band search and relock counted fb with the dividers held, so every
       count read 0 and the search stepped the ring fast, and a stopped fb
       hung the handshake.
     - serious
     - Dividers are held only while n, sel and k change and run through the
       search. The restart on a reference edge follows the search.
     - Logic bench cases of relock at both ends (run); model relock row.
   * - R2
     - engen had no select input, so N = 18 and 19 could not be told apart,
       and a run into a tap-0 counter raced the select, putting a merged edge
       a whole VCO cycle off.
     - serious
     - engen takes sel1 and sel2, and each run enters its counter through one
       flop on the tap 2/3 cycle ahead, through a matched select.
     - Merge bench, row spacing_corners at every corner over all nine N, and
       row spacing_error (run).
   * - R3
     - The crossover was taken as the bandwidth. The closed loop of the first
       values was 3.1 MHz, above the 3 MHz limit.
     - serious
     - Bandwidth is the closed-loop -3 dB point with the detector's
       half-period delay. Filter and pump are sized from the measured gain.
     - Rows bandwidth_n16 and bandwidth_n24 of the model bench at every
       corner (run).
   * - R4
     - A static 3-input gate in the merge and a mux in the select have
       input-position skew of 6 to 25 ps at the slow corner, with the same
       sign on every sample.
     - serious
     - clksel is three identical transmission-gate branches, ormerge three
       slices with the stack order rotated.
     - Merge bench, rows spacing_corners and spacing_error (run).
   * - R5
     - At ss and N = 24 the search ends on band 0 with the count short at the
       preset and sets cal_fail, though the loop would lock at 1.12 V.
     - serious
     - A search ending on band 0 or 15 counts again with vctrl at the edge of
       W toward the target.
     - Logic bench cases at a range end and where calibration cannot
       succeed (run).
   * - R6
     - A stopped fb hung the controller in its first search step and froze
       the lock flag at 1.
     - serious
     - Every count has a timeout in reference cycles, and a missing answer
       counts as 0.
     - Logic bench cases with fb stopped in the search and in lock (run).
   * - R7
     - The whole transistor loop was estimated at 20 to 70 minutes a corner.
     - serious
     - A 50 ns window is timed first. Over 30 minutes a corner, the two-run
       form stands in. Model and loop benches are separate.
     - Loop bench, which prints the time of its 50 ns window (run).
   * - R8
     - The jitter budget left out flicker of the ring's current path, about
       18 ps rms with 0.5 um tails.
     - serious
     - L of 2 um or more in tails, mirrors, V-to-I, replica and pump sources.
     - Schematics (run in every bench); row jitter (not built yet).
   * - R9
     - An NMOS or PMOS pair alone cannot take vctrl from 0.6 to 1.2 V at
       1.71 V over temperature.
     - serious
     - Both amplifiers on vctrl have input stages that cover W.
     - vco and pump benches over W at every corner (run).
   * - M1
     - The binary search ends one-sided, and its time was short.
     - minor
     - One more count picks the nearer band. Budgets corrected.
     - Model cold-lock row.
   * - M2
     - The lock flag bounded frequency only to 3 % and survived N changes.
     - minor
     - Two equal 128-cycle windows declare lock. Every N write clears it.
     - Logic bench (run).
   * - M3
     - The loop at N = 24 never used taps 1 and 2.
     - minor
     - The settling run is at N = 23, power at N = 24.
     - Loop bench (run).
   * - M4
     - The six d2s were short in the power budget.
     - minor
     - Budget raised to 1.1 mW.
     - Row power (run).
   * - M5
     - The filter is most of the area.
     - minor
     - The schematic instances MIM units and the area is reported.
     - lpf schematic (run); layout (not built yet).
   * - M6
     - Presetting 118.5 pF within 0.2 us needs a stiff driver.
     - minor
     - 1 kOhm or less on vctrl and vc1, off in lock.
     - Pump bench preset check (run).

2. Cases from a second reading
==============================

A second reading of the plan, again without simulation, gave three more
cases. They are kept here with what became of them.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - Status
   * - S1
     - A write of N by several steps (16 to 24) leaves the ring two bands
       short after two moves, the pump then rails vctrl, and no loss of lock
       follows because the write already cleared lock.
     - When two moves do not bracket the target, or the last band is
       reached, the full binary search runs before the pump is enabled.
     - Not built yet. The rule is part of the controller's entry on
       signoff/pending.
   * - S2
     - engen launches on tap 0, and the hand-over flop of a tap-0 counter
       is clocked by tap 1 only 1/3 cycle later, so that hop misses at the
       slow corner and counter 0 starts a cycle late.
     - The release of a tap-0 counter is retimed on tap 2 before the tap-1
       flop, so every hop has 2/3 cycle.
     - Fixed in engen, see section 3.
   * - S3
     - Spacing under mismatch was sampled only at N = 22 to 24, but ring and
       d2s errors grow as the period grows, so N = 16 is worst.
     - Every mismatch sample runs N = 16 and 17 as well.
     - Still open and listed, see section 3.

3. How the second-reading cases stand
=====================================

S2 is fixed in engen. Every run path is a launch flop on tap 0, a retime
flop and the hand-over flop, so every hop has 2/3 of a cycle and each counter
starts 2 + p_j/3 cycles after its launch edge, the same for all three. The
merge bench, mismatch off, found every counter within 0.006 cycle of its
planned slot for all nine N at tt and ss in the CI rehearsal of commit
6fb641e.

S3 is taken up by L4 below: every mismatch sample now runs N = 16, 17, 22,
23 and 24.

S1 is built into the controller. A write of N that two band moves do not
bracket, or that reaches the last band, runs the full search before the pump
is enabled. The logic bench's case of a write from 16 to 24 covers it (run).

4. Findings on the first landing
================================

The first whole loop was read as netlists, benches and waveforms, and some
cases were simulated. The table below gives each finding with what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The settling run started from filter voltages set by initial
       condition to leave the slow mode out, so its figure measured the start
       and not the loop.
     - serious
     - The settling run starts from the pump's preset at VDD/2 on both filter
       nodes, with the band of the plan's search and at least 1 ns of phase
       error, and runs 600 reference cycles at a maximum step of 100 ps
       (250 ps left 11 to 14 ps of numerical spread at ss). Its ring
       stand-in follows vctrl through the control lag that the ring alone
       shows at the same corner. No filter node has an initial condition in
       it.
     - Loop bench at every corner, rows lock_tt and lock_corners (run).
   * - L2
     - Off the typical corner the merge never ran on transistors in a closed
       loop, and the ring stand-in was fitted to the target rather than to
       the ring in the macro.
     - serious
     - The stand-in ring is fitted to the transistor ring as it runs in the
       macro with its divider load, and the divider stand-in to the
       transistor divider's latency and slots at the same corner. The whole
       macro runs on transistors at N = 23 (taps 0, 2, 1) in lock and takes a
       1 ns reference step. Each figure names its run.
     - Loop bench at every corner, rows static_phase_error and
       model_agreement (run).
   * - L3
     - The d2s compares one side of the ring with its own threshold, 20 ps
       of 3-sigma delay mismatch against 8 ps in the budget.
     - serious
     - Not yet landed. A differential candidate (self-biased NMOS pair,
       two AC-coupled self-biased inverters) took the two-converter skew
       from 25.2 to 14.7 ps at ss, but lost counter slots in 6 of 20 merge
       samples at ss and drew 1.66 mW for six, so it did not land.
     - d2s bench at every corner (run, 25.2 ps at ss on the drawn cell),
       row spacing_error, both on signoff/pending.
   * - L4
     - Each mismatch sample ran N = 16 alone.
     - serious
     - Every sample runs N = 16, 17, 22, 23 and 24 from the first edge of
       each counter, in one ngspice call that sources each channel's
       circuit in turn and starts it (uic) from the operating point of the
       ring and bias alone in its band, so that no channel deck needs an
       operating point of its own (jujumerge design notes, section 12.14).
       Start rises at 16 ns, after the ring has run at least three tap-0
       cycles, as it does behind the controller's 48-cycle wait, and a
       channel whose ring has not fails.
     - Row spacing_error: all 30 samples gave figures in the CI run of
       commit 5e9facf (run).
   * - L5
     - The divider margin was checked at N = 16 and 24 only.
     - serious
     - N = 16, 17 and 24 are checked, so every select pattern and both
       parities of k2 run. The clocks run three cycles before start, as
       engen needs, and a run with fewer fails (design notes, section
       12.15).
     - Row divider_margin: 37.5 % at tt and ss in the CI run of commit
       5e9facf, 75 % at ff in a run by hand with the mended bench (run).
   * - L6
     - The preset reached only VDD/2, so the range-end recount could not put
       vctrl at the edge of W.
     - serious
     - cpump takes plevel[1:0] for VDD/3, VDD/2 and 2 VDD/3, ported through
       the macro and driven by the controller. The levels follow the supply,
       so at ss the high level is 1.14 V, 60 mV inside the edge of W.
     - Pump bench at each level and corner (run), logic bench's range-end
       case (run, model plant), preset-levels on signoff/pending.
   * - L7
     - CI took 88 of its 120 minutes for a quarter of the rows.
     - serious
     - KLU in every transient, a phase-domain stand-in for the settling run,
       cheaper merge channels, and every bench's CPU time printed. Two
       smaller engens failed first: a 282-MOSFET ripple counter at ss and
       ff, and a 251-MOSFET twisted ring that released a counter on the
       wrong cycle in a mismatch sample at ss whose start rose before its
       ring had run three cycles (jujumerge design notes, section 12.4).
       engen is now a 256-MOSFET twisted ring of nine TSPC flops on tap 2
       with every retime and hand-over flop reset, written by
       xschem/engen.py.
     - CPU time of each bench in the CI log and the datasheet; divider
       margin and merge slots at every corner and under mismatch at ss
       (run). The CI run of commit 5e9facf took 61.4 minutes on 8 cores,
       over the 60-minute ceiling, 13.5 of them in the model bench of the
       bandwidth fault; the model bench now runs its decks side by side.
   * - L8
     - Switched-off band capacitors float, so the tuning curve depends on
       history (3 % in band 0 at tt).
     - serious
     - Every plate is held near VDD by a minimum-length PMOS biased near
       threshold from vbn, the same device on every unit. A gated 1 MOhm
       PMOS was rejected, because the length it needs loads an idle unit
       almost as much as a switched-on one at 800 MHz.
     - The vco bench's power-up run against its operating-point run,
       figure powerup_diff_pct, held to 0.5 % by the project's own row
       powerup_tuning at every corner (run).
   * - L9
     - The time step is not converged for ring frequency.
     - minor
     - One step rule, 50 steps a cycle of the fastest ring or clock
       simulated (benchlib.max_step), checked by halving it.
     - Datasheet, section 5 (run).
   * - L10
     - The pump's idle follower cannot source code 31's current, and
       enabling the pump pulls vctrl down by about 2 mV.
     - minor
     - The follower has 100 uA tails from its own reference and holds the
       idle node within 74 mV at code 31. The preset switches open together,
       and enabling the pump moves vctrl 0.36, 0.30 and 0.49 mV at tt, ss
       and ff.
     - Pump bench, enable step figure (run).
   * - L11
     - A simulator model-check file was committed, the results table came
       from a failing run, and the vco bench's start-up condition assumed
       1.8 V.
     - minor
     - The file is removed and ignored, the table comes from a run that
       ended OPEN, and the start-up condition follows the corner's supply.
     - Repository and README (run).
   * - L12
     - At ff and N = 24 counter 1 sits at 8.010 cycles, half the spacing
       limit before mismatch.
     - minor
     - The 8.010 cycles did not recur. The merge bench at ff put counter 1
       at 7.999 cycles (-1.0 ps) with the 512-MOSFET engen, in a development run of
       the merge bench.
     - Row spacing_corners at ff (run).

5. Findings on the drawn ring core
==================================

The drawn core changes the plan in two places: the stage nodes carry their
extracted wiring instead of the 10 fF estimate, and the fixed gate load on
every stage node is gone. The table below gives the case that the first
layout failed and what was done.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - With stage-node tracks over the full 102 um width at 1 um pitch, the
       extracted ring reached 634 MHz in band 0 at the top of W at ss,
       against 800 MHz. Neighbouring tracks coupled about 11 fF, twice over
       where p and n of one stage were neighbours.
     - critical
     - Columns of 16.4 um with the p bank over the n bank, tracks of 0.3 um
       at 1.2 um pitch with no p and n pair side by side, and no fixed gate
       load (design notes, sections 13.1 and 13.2).
     - Row core_fmax of the vco_core sign-off and row band_high on the
       extracted core (run).
   * - D2
     - The extracted ring's relative gain rose to 0.66 to 0.74 /V, which put
       the loop at 2.99 MHz at ff and N = 16 with code 14.
     - serious
     - The pump table takes code 13 at every channel.
     - Rows bandwidth_n16 and bandwidth_n24 (run).

6. Findings on the second landing
=================================

The landed tree with the drawn core, the crossings, the flow and the jitter
estimate was read and some cases were simulated. The table below gives each
finding and where it stands. A finding marked open is on signoff/pending or
held by a row there.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L13
     - vbp, the node the ring is about ten times more sensitive to than vbn,
       is the output of the swing amplifier, so the control path gives
       65.7 ps of the 66.8 ps jitter estimate.
     - serious
     - Open. The loads are to be biased from the filter node with the
       replica amplifier on the tails, and the ring scaled for a thermal
       part within 9 ps (design notes, section 18). The loop code, the
       benches and the controller follow a ring whose frequency falls with
       vctrl (section 18.2), with the product's figures unchanged. The vco
       bench prints df/dvctrl, df/dvbn and df/dvbp at the lock point of
       N = 16 and 24. The halved replica-bias ring with its reference
       filter mended gives 11.36, 11.79 and 10.79 ps at tt, ss and ff in
       the model bench on a development tree, and misses bandwidth_n24 at
       ss and powerup_tuning, so it has not landed (sections 18.9 to 18.11).
     - Row jitter (pending); vco bench sensitivities at every corner (run).
   * - L14
     - The merged edge passes about eight minimum-size stages after its
       converter.
     - serious
     - Open. Tap gates are not built.
     - Row spacing_error (pending).
   * - L15
     - The converter's spread is held to a budget that the landed cell
       already exceeds.
     - serious
     - Open. No new converter has landed.
     - Rows d2s_spread and spacing_error (pending).
   * - L16
     - At ss, 1.71 V, -40 C the vco bench read the ring through a converter
       still biasing up, and blamed the ring for the bench's 5.87 %.
     - serious
     - Every bench reads a ring frequency on the crossings of s0p and s0n;
       the d2s bench prints each converter's settling after a supply ramp
       against the controller's 480 ns wait. At that crossing band 0 at
       1.2 V runs 1246.9 MHz and powerup_tuning gives 0.340 % (design
       notes, section 14.1). The core bench of the drawn core reads stage 0
       differentially as well.
     - ``signoff sim benches/crossings.toml vco --corner ss_cold`` at commit
       3e0b4f5 (run); vco bench at every corner and the core bench at tt,
       ss and ff in CI.
   * - L17
     - Band 0 at the top of W runs 798.7 MHz at ss, 1.89 V, 125 C.
     - serious
     - Open, with the new ring's band plan.
     - Pending key crossings.
   * - L18
     - The transistor phase-step run returns the static error it was seeded
       with.
     - serious
     - The row takes the settling run's mean over its last 30 cycles, and
       the whole transistor macro, held in lock from it for 90 cycles, gives
       the settled figures of the datasheet.
     - Row static_phase_error; make settle-held.
   * - L19
     - The pump table is flat and the model bench measured the gain in a
       band the channel does not lock in.
     - minor
     - Open. The loop and model benches now pick the band by the
       controller's own rule, which was not yet checked against the band
       the loop settles in. On the halved ring a table from each channel's
       gain (code 11, 12 at N = 24) holds N = 16 and 24 within 8 and 2 % at
       tt and ff but not at ss, where N = 24 locks near the fast edge of W
       (design notes, section 18.10); it is not in the product.
     - Rows bandwidth_n16 and bandwidth_n24.
   * - L20
     - A stopped feedback clock shows only as lock low, and a relock of
       more than one step is not stated.
     - minor
     - Open.
     - Logic bench.
   * - L21
     - CI's CPU time is nearly twice its aim.
     - minor
     - Open. Two-part merge channels took 30 % off the mismatch samples
       (design notes, 16.7 and 16.8). Decks now take idle cores, so the
       faults check fell from 2219 to 649 s and CI to 4730 s, still 476
       CPU-minutes (21.1).
     - CPU seconds per bench in the CI log; pending row ci-time.
   * - L22
     - At 125 C the off preset PMOS leaked 1.3 to 7.8 uA into the filter,
       putting fb 0.4 to 2 ns ahead.
     - serious
     - Stacked top switches, middle node held at vss when off.
     - Row pump_idle at every corner; make settle-held.
   * - L23
     - At 125 C with typical or fast transistors the load diode took most
       of the ring's tail, halving its gain (1.19 MHz at ff_hot_high).
     - serious
     - Swing reference 0.27 VDD, ring current 7 % lower.
     - Model bench at every crossing.
