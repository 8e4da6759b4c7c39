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
The table below is written by doc/results.py from the run `make test in the CI run of commit 3e79dd7 on a clean clone` (signoff 1.6c, verdict SIGNOFF OPEN). Each figure is the worst over the corners run, and its source says whether it comes from the schematic, an extracted layout or the model. A row marked pending stands on signoff/pending with its reason.

| Row | Limit | Worst | Unit | Corner | Status | Source |
|---|---|---|---|---|---|---|
| band_low | at most 533.3 | 464.7 | MHz | ff | met | schematic, vco_core extracted |
| band_high | at least 800 | 876.6 | MHz | ss | met | schematic, vco_core extracted |
| band_overlap | at least 15 | 83.9 | % | ss | met | schematic, vco_core extracted |
| lock_tt | at most 10 | 0.001936 | ps | tt | met | schematic, vco_core extracted |
| lock_corners | at most 10 | 1.679 | ps | ss | met | schematic, vco_core extracted |
| static_phase_error | at least -150, at most 150 | -25.99 | ps | ss | met | schematic, vco_core extracted |
| power | at most 8 | 3.937 | mW | tt | met | schematic, vco_core extracted |
| power_stretch | at most 5 | 3.937 | mW | tt | stretch, gates nothing | schematic, vco_core extracted |
| model_agreement | at most 20 | 4 | % | ss | met | schematic, vco_core extracted |
| spacing_error | at most 25 | 65.56 | ps | ss, 3sigma of 30 samples | pending | schematic, vco_core extracted |
| spacing_corners | at most 25 | 7.239 | ps | tt | met | schematic, vco_core extracted |
| sideband | at most -30 | -80.81 | dBc | tt | met | schematic, vco_core extracted |
| sideband_mismatch | at most -30 | -62.24 | dBc | ss sample 25 | met | schematic, vco_core extracted |
| divider_margin | at least 20 | 40 | % | ss | met | schematic, vco_core extracted |
| pump_mismatch | at most 10 | 3.116 | % | ff | met | schematic |
| dead_zone | at most 5 | 0 | ps | tt | met | schematic |
| duty_cycle | at least 45, at most 55 | 51.85 | % | ss | met | schematic |
| bandwidth_n16 | at least 1.5, at most 3 | 2.913 | MHz | ff | met | schematic, vco_core extracted |
| bandwidth_n24 | at least 1.5, at most 3 | 2.44 | MHz | ff | met | schematic, vco_core extracted |
| phase_margin_n16 | at least 50 | 54.26 | deg | ss | met | schematic, vco_core extracted |
| phase_margin_n24 | at least 50 | 56.01 | deg | ss | met | schematic, vco_core extracted |
| cold_lock | at most 15 | 9.56 | us | ss | met | schematic, vco_core extracted |
| relock | at most 6 | 5.29 | us | ss | met | schematic, vco_core extracted |
| jitter | at most 12 | 71.61 | ps | ss | pending | schematic, vco_core extracted |
| jitter_stretch | at most 8 | 71.61 | ps | ss | stretch, gates nothing | schematic, vco_core extracted |
| area | reported | 4172 | um2 | the bounding box of vco_core | stretch, gates nothing | configured |
| logic_failures | at most 0 | 0 |  | tt | met | configured |
| logic_cases | at least 8 | 23 |  | tt | met | configured |
| logic_reset | at most 0 | 0 |  | tt | met | configured |
| slack_slow | at least 0 | 0.3662 | ns | tt | met | configured |
| slack_fast | at least 0 | 0.1996 | ns | tt | met | configured |
| route_violations | at most 0 | 0 |  | tt | met | configured |
| flow_derate | at least 5 | 5 | % | tt | met | configured |
<!-- results end -->

That CI run took 4730 s on 8 cores, and its benches printed about 476
CPU-minutes, twice the 240 that CI aims at (signoff/pending, row ci-time).

The rows spacing_error, d2s_spread and jitter miss their limits after three
recorded attempts each (design notes, section 17) and stand on
signoff/pending with their figures and reasons, with the crossing failures
and the parts not built yet. The jitter figure is an estimate from
.noise and the impulse sensitivity function (model), never the jitter of a
noiseless run. The ring that is to meet row jitter, with its loads biased
from the filter node and about three times the current, is studied and
partly drawn in the design notes, section 18, and is not yet in the product.
Ring frequencies are read on the ring's stage nodes in every bench. Row
static_phase_error comes from the loop bench's settling run, and the whole
transistor loop held in lock until settled gives the figures of datasheet
section 5.1. The datasheet (doc/datasheet.rst) gives each figure at every
corner with the run that made it, and the design notes (doc/failures.rst)
the failures met on the way with their causes and fixes.

## 2. Building and signing off

The make targets are given in the table below.

| Command | What it does |
|---|---|
| `make lock` | Netlists the cells and runs the loop bench at the typical corner (the settling run of the two-run form, the transistor phase-step run and the power run), printing its figures and writing doc/plots/lock_tt.png. |
| `make settle-whole` | The longer run: the whole transistor macro settling from the preset at the typical corner, judged on row lock_tt, writing doc/plots/lock_whole_tt.png. |
| `make settle-held` | The static phase error of the whole transistor macro, held in lock from the settling run's error until it has settled, at tt, ss, ff and the hot crossings (HELD_CORNERS), side by side, each judged on row static_phase_error. |
| `make layout` | Draws the ring core in Magic from layout/vco_core.tcl into build/layout; `make layout-plot` writes doc/plots/vco_core_layout.png. |
| `make crossings` | The short benches and the model bench at the eight corner crossings, outside CI, writing the table of datasheet section 9. `python3 benches/crossings.py --rerun CROSSING.BENCH` runs one pair again and rewrites the table from every pair's log. |
| `make flow` | The controller through the stock OpenROAD flow, timed at the slow and fast corners. |
| `make phase-noise` | The phase-noise plot by source from a model bench run folder (PHASE_NOISE_RUN). |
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
| Magic | Draws the ring core from layout/vco_core.tcl, and, inside signoff, DRC, extraction and LVS with Netgen. |
| KLayout | The kit's DRC deck inside signoff, and the layout picture (layout/plot.py, `make layout-plot`). |
| Icarus Verilog | The controller's testbench and reset test. |
| Yosys | Synthesis check of the controller (read_slang), from the unit tests, and synthesis in the flow. |
| OpenROAD-flow-scripts | The stock flow in $FLOW_HOME, which places and routes the controller on sky130hd and times it at the slow and fast Liberty (flow/, `make flow`). |
| Python 3.11 | Benches, measurement code and the loop model, with numpy, scipy, matplotlib, pytest and cocotb pinned in .ci/run. |
| SKY130 | The sky130A kit under $PDK_ROOT, devices of sky130_fd_pr. |

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | The twelve leaf cells, one schematic each, and engen.py, which writes engen.sch |
| spice/ | Hand-written levels above the leaves: vco, divider and the macro jujumerge |
| layout/ | Magic Tcl of the drawn ring core and the script of its picture |
| benches/ | ngspice decks and Python command benches |
| model/ | Measurement code, frequency plan, loop equations and behavioural stand-ins (model/behave) |
| rtl/, tb/ | Controller and its bench |
| flow/ | The controller's configuration of the stock flow, its SDC and the script that runs and times it |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, with inputs in tests/cases and planted faults in tests/faults |
| doc/ | Design review record, design notes and plots |
