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
     - Logic bench and model relock row (not built yet).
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
     - model/loopfilter.py (run); rows bandwidth_n16 and bandwidth_n24 of
       the model bench (not built yet).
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
     - Logic bench case at a range end (not built yet).
   * - R6
     - A stopped fb hung the controller in its first search step and froze
       the lock flag at 1.
     - serious
     - Every count has a timeout in reference cycles, and a missing answer
       counts as 0.
     - Logic bench cases with fb stopped (not built yet).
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
     - Model cold-lock row (not built yet).
   * - M2
     - The lock flag bounded frequency only to 3 % and survived N changes.
     - minor
     - Two equal 128-cycle windows declare lock. Every N write clears it.
     - Logic bench (not built yet).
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

S3 held. A merge channel costs 3 to 5 CPU-minutes on the transistor
divider, so a mismatch sample of five channels takes about 15 minutes and
30 samples about 7.5 CPU-hours, which CI cannot carry. Each mismatch sample
in CI runs N = 16, the case this finding names as the worst. N = 17, 22, 23
and 24 run in ``make merge-mismatch``, which has not been run. In the CI
rehearsal the 30 samples of N = 16 gave 5.0 to 36.7 ps, and the mean plus
3 sigma is 44.3 ps, so the row misses and stands on signoff/pending. Two
earlier samples of all five channels gave 24.6 ps (worst at N = 17) and
37.9 ps (worst at N = 24).

S1 concerns the controller, which is not built. Its rule stands in the
controller's entry on signoff/pending.
