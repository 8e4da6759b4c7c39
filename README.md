# jujumerge

jujumerge is an integer-N transmit clock PLL for a SKY130 half-rate serial
transmitter. It makes 533.3 to 800 MHz in 33.3 MHz steps from a 100 MHz
reference at 1.8 V, with f_out = 100 MHz · N / 3 for N from 16 to 24. A
three-stage differential ring gives three taps 120° apart, each tap clocks its
own counter dividing by N, the counters start on staggered VCO cycles, and an
OR merge joins them into one 100 MHz feedback clock. The phase detector
therefore compares at 100 MHz, and reference-side noise is multiplied by N/3
rather than by N.

```
 ref ─► pfd ─up/dn─► cpump ─► lpf ─vctrl─► vcobias ─vbn/vbp─► vco_core ─s0 s2 s1─┬─► d2s ×3 ─┐
         ▲  ▲rst       ▲icp ▲preset                           (taps 0°,120°,240°) │           │
         │                                                                        └─► d2s ─► clkbuf ─► clk_out
         └──fb── ormerge ◄── tspcdiv ×3 ◄── clksel ×3 ◄────────────────────────────────────┘   (100 fF)
                               ▲ run0..2        ▲ sel
                             engen ◄── div_start, sel, k
```

## 1. Results

<!-- results begin -->
The table below is written by doc/results.py from the run `make test in the CI run of commit b3ae1e8 on a clean clone` (signoff 1.6c, verdict SIGNOFF OPEN). Each figure is the worst over the corners run, and its source says whether it comes from the schematic, an extracted layout or the model. A row marked pending stands on signoff/pending with its reason.

| Row | Limit | Worst | Unit | Corner | Status | Source |
|---|---|---|---|---|---|---|
| band_low | at most 533.3 | 440.2 | MHz | ff | met | schematic |
| band_high | at least 800 | 884 | MHz | ss | met | schematic |
| band_overlap | at least 15 | 81.94 | % | ss | met | schematic |
| lock_tt | at most 10 | 0.8323 | ps | tt | met | schematic |
| lock_corners | at most 10 | 1.533 | ps | ss | met | schematic |
| static_phase_error | at least -150, at most 150 | 23.78 | ps | tt | met | schematic |
| power | at most 8 | 3.636 | mW | tt | met | schematic |
| power_stretch | at most 5 | 3.636 | mW | tt | stretch, gates nothing | schematic |
| model_agreement | at most 20 | 27.32 | % | ss | pending | schematic |
| spacing_error | at most 25 | not measured | ps |  | pending |  |
| spacing_corners | at most 25 | 6.206 | ps | ss | met | schematic |
| sideband | at most -30 | not measured | dBc |  | pending |  |
| sideband_mismatch | at most -30 | not measured | dBc |  | pending |  |
| divider_margin | at least 20 | 93.75 | % | ss | met | schematic |
| pump_mismatch | at most 10 | 2.003 | % | ff | met | schematic |
| dead_zone | at most 5 | 0 | ps | tt | met | schematic |
| duty_cycle | at least 45, at most 55 | 51.85 | % | ss | met | schematic |
| bandwidth_n16 | at least 1.5, at most 3 | 2.577 | MHz | ff | met | schematic |
| bandwidth_n24 | at least 1.5, at most 3 | 1.913 | MHz | ss | met | schematic |
| phase_margin_n16 | at least 50 | 55.98 | deg | ss | met | schematic |
| phase_margin_n24 | at least 50 | 56.17 | deg | ff | met | schematic |
| cold_lock | at most 15 | not measured | us |  | pending |  |
| relock | at most 6 | not measured | us |  | pending |  |
| jitter | at most 12 | not measured | ps |  | pending |  |
| jitter_stretch | at most 8 | not measured | ps |  | stretch, gates nothing |  |
| area | reported | not measured | um2 |  | stretch, gates nothing |  |
| logic_failures | at most 0 | 0 |  | tt | met | configured |
| logic_cases | at least 8 | 17 |  | tt | met | configured |
| logic_reset | at most 0 | 0 |  | tt | met | configured |
| slack_slow | at least 0 | not measured | ns |  | pending |  |
| slack_fast | at least 0 | not measured | ns |  | pending |  |
| route_violations | at most 0 | not measured |  |  | pending |  |
| flow_derate | at least 5 | not measured | % |  | pending |  |
<!-- results end -->

No CI run since that one has ended OPEN or PASS, so the table stays as that
run gave it. The CI run of commit ebcd3ec was stopped in its merge mismatch
samples after sample 16 hung in an operating point, and in the CI run of
commit 39a358d several merge mismatch samples at ss stopped on the bench's
check that the ring runs three cycles before start. The figures of their
completed benches, all from the schematic, are in the datasheet with those
runs named, and the design notes (section 12) give the causes and the fixes
that followed.

## 2. Building and signing off

The two commands are:

| Command | What it does |
|---|---|
| `make lock` | Netlists the cells and runs the loop bench at the typical corner (the settling run of the two-run form, the transistor phase-step run and the power run), printing its figures and writing doc/plots/lock_tt.png. |
| `make settle-whole` | The longer run: the whole transistor macro settling from the preset at the typical corner, judged on row lock_tt, writing doc/plots/lock_whole_tt.png. |
| `make test` | The test command: unit tests of the project's measurement code, `signoff run` on every configuration in signoff/, then the pending list. |

`make` alone netlists the xschem leaf cells into build/xschem. `bash .ci/run`
installs the Python packages, builds from source and runs `make test`.
CI carries the whole mismatch run of the merge bench, 30 samples at ss that
each run N = 16, 17, 22, 23 and 24.

The loop bench can run any block as its behavioural stand-in from
model/behave, for example `python3 benches/loop.py --stand-in vco,divider`
inside a signoff run folder, which is how the loop was closed before the
transistor cells existed. The datasheet is doc/datasheet.rst, the design
review record doc/design_review.rst, and the design notes doc/failures.rst.

## 3. Tools

| Tool | Use |
|---|---|
| signoff | The project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on signoff/pending. |
| ngspice 45 | Every bench, with one thread a run. |
| xschem | Netlists the leaf cells (with the kit's xschemrc). |
| Icarus Verilog | The controller's testbench and reset test. |
| Yosys | Synthesis check of the controller (read_slang), from the unit tests. |
| Python 3.11 | Benches, measurement code and the loop model, with numpy, scipy, matplotlib, pytest and cocotb pinned in .ci/run. |
| SKY130 | The sky130A kit under $PDK_ROOT, devices of sky130_fd_pr. |

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | The twelve leaf cells, one schematic each, and engen.py, which writes engen.sch |
| spice/ | Hand-written levels above the leaves: vco, divider and the macro jujumerge |
| benches/ | ngspice decks and Python command benches |
| model/ | Measurement code, frequency plan, loop equations and behavioural stand-ins (model/behave) |
| rtl/, tb/ | Controller and its bench |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, with inputs in tests/cases and planted faults in tests/faults |
| doc/ | Design review record, design notes and plots |
