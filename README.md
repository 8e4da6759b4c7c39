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
The table is written by doc/results.py from the last sign-off run.
<!-- results end -->

## 2. Building and signing off

The two commands are:

| Command | What it does |
|---|---|
| `make lock` | Netlists the cells and runs the whole transistor loop at the typical corner, printing its lock figures and writing doc/plots/lock_tt.png. |
| `make test` | The test command: unit tests of the project's measurement code, `signoff run` on every configuration in signoff/, then the pending list. |

`make` alone netlists the xschem leaf cells into build/xschem. `bash .ci/run`
installs the Python packages, builds from source and runs `make test`.
`make merge-mismatch` is the longer sweep that CI does not carry: 30 mismatch
samples at ss of N = 16, 17, 22, 23 and 24, where CI runs N = 16 alone.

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
| Icarus Verilog | The behavioural divider stand-in, through ngspice's d_cosim. |
| Python 3.11 | Benches, measurement code and the loop model, with numpy, scipy, matplotlib and pytest pinned in .ci/run. |
| SKY130 | The sky130A kit under $PDK_ROOT, devices of sky130_fd_pr. |

## 4. Repository

| Folder | Contents |
|---|---|
| xschem/ | The twelve leaf cells, one schematic each |
| spice/ | Hand-written levels above the leaves: vco, divider and the macro jujumerge |
| benches/ | ngspice decks and Python command benches |
| model/ | Measurement code, frequency plan, loop equations and behavioural stand-ins (model/behave) |
| rtl/, tb/ | Controller and its bench |
| layout/, flow/ | Layout of the VCO core and the controller's flow |
| signoff/ | Sign-off configuration, the locked limits and the pending list |
| tests/ | Unit tests, with inputs in tests/cases and planted faults in tests/faults |
| doc/ | Design review record, design notes and plots |
