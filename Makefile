# =============================================================================
# Makefile -- build, lock run and sign-off of jujumerge
# =============================================================================

CELLS     := bias pfd cpump lpf vcobias vco_core d2s clksel tspcdiv engen ormerge clkbuf
XSCHEMRC   = $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
CONFIGS   := $(wildcard signoff/*.toml)
CONFIGS   := $(filter-out %.limits.toml,$(CONFIGS))
PYTHON    ?= python3
CROSSINGS_JOBS ?= 4
# Three quarters of the cores, since the loop and model benches run two
# ngspice decks side by side. With far more decks than cores every deck
# slowed by about two, and the loop bench at ff passed its 30 minutes.
SIGNOFF_JOBS   ?= $(shell n=$$(nproc); echo $$(( (3 * n + 2) / 4 )))

.PHONY: all netlists layout layout-plot lock settle-whole settle-held crossings phase-noise flow test unit signoff pending tools clean

all: netlists layout

# -----------------------------------------------------------------------------
# Tool checks
# -----------------------------------------------------------------------------
tools:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set (the sky130A kit is needed)"; exit 2; }
	@test -f "$(XSCHEMRC)" || { echo "error: no xschemrc at $(XSCHEMRC) (is PDK_ROOT right?)"; exit 2; }
	@for tool in xschem magic ngspice signoff $(PYTHON); do \
	  command -v $$tool >/dev/null || { echo "error: $$tool is not on PATH"; exit 2; }; \
	done
	@mkdir -p $(HOME)/.xschem

# -----------------------------------------------------------------------------
# Leaf-cell netlists from xschem
# -----------------------------------------------------------------------------
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch | tools
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; exit 1; }

# -----------------------------------------------------------------------------
# Drawn ring core
# -----------------------------------------------------------------------------
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vco_core.gds

build/layout/vco_core.gds: layout/vco_core.tcl | tools
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/magic.log 2>&1 || { cat build/layout/magic.log; exit 1; }
	@grep -q '^vco_core: 0 kinds of Magic DRC error' build/layout/magic.log || { cat build/layout/magic.log; exit 1; }

layout-plot: build/layout/vco_core.gds
	@mkdir -p doc/plots
	klayout -zz -r layout/plot.py -rd gds=$< -rd png=doc/plots/vco_core_layout.png

# -----------------------------------------------------------------------------
# Transistor loop at the typical corner
# -----------------------------------------------------------------------------
lock: netlists layout
	signoff sim signoff/jujumerge.toml loop --corner tt
	@mkdir -p doc/plots
	cp build/signoff/jujumerge.sim.loop/spec/loop/tt/lock.png doc/plots/lock_tt.png

# -----------------------------------------------------------------------------
# Longer run: the whole transistor macro settling from the preset at tt
# -----------------------------------------------------------------------------
# The whole run prints only lock_ps, lock_time_us and phase_error_ps, so signoff
# sim exits 1 on the loop rows it leaves unmeasured; the target judges row
# lock_tt itself.
settle-whole: netlists layout
	@mkdir -p build doc/plots
	-signoff sim benches/long.toml loop --corner tt | tee build/settle-whole.log
	grep -q '^row lock_tt, met' build/settle-whole.log
	cp build/signoff/long.sim.loop/spec/loop/tt/lock.png doc/plots/lock_whole_tt.png

# -----------------------------------------------------------------------------
# Longer runs: static phase error of the whole transistor loop, settled
# -----------------------------------------------------------------------------
# One held run a corner, side by side, each in its own folder under build/held.
# The target judges row static_phase_error from each log and exits 1 when a
# run crashed, did not settle or missed the row.
# HELD_CYCLES lengthens the held run where a slow loop has not settled in 90.
HELD_CORNERS ?= tt ss ff tt_hot ff_hot_low ff_hot_high
HELD_CYCLES  ?= 90

settle-held: netlists layout
	@mkdir -p build/held
	@for corner in $(HELD_CORNERS); do \
	  LOOP_HELD_CYCLES=$(HELD_CYCLES) \
	  signoff sim benches/held.toml loop --corner $$corner -j 1 --out build/held/$$corner \
	    >build/held/$$corner.log 2>&1 & \
	done; wait
	@status=0; for corner in $(HELD_CORNERS); do \
	  line=$$(grep '^row static_phase_error,' build/held/$$corner.log); \
	  echo "$$corner: $${line:-no static_phase_error row, see build/held/$$corner.log}"; \
	  case "$$line" in *", met "*) ;; *) status=1 ;; esac; \
	  grep -q '^error:\|exited with' build/held/$$corner.log && status=1; \
	done; exit $$status

# -----------------------------------------------------------------------------
# Short benches at the corner crossings, outside CI
# -----------------------------------------------------------------------------
# Writes the table of section Crossings in doc/datasheet.rst and
# build/crossings/crossings.csv, and exits 1 when a run crashed or a row missed.
crossings: netlists layout
	$(PYTHON) benches/crossings.py -j $(CROSSINGS_JOBS)

# -----------------------------------------------------------------------------
# Phase noise by source from the model bench's run folder
# -----------------------------------------------------------------------------
# PHASE_NOISE_RUN names the run folder, by default the last model run at tt.
PHASE_NOISE_RUN ?= build/signoff/jujumerge.sim.model/spec/model/tt

phase-noise:
	@mkdir -p doc/plots
	$(PYTHON) benches/phase_noise_plot.py doc/plots/phase_noise.png \
	  $(PHASE_NOISE_RUN)/phase_noise_n16.csv $(PHASE_NOISE_RUN)/phase_noise_n24.csv

# -----------------------------------------------------------------------------
# Controller through the stock OpenROAD flow, timed at slow and fast
# -----------------------------------------------------------------------------
flow:
	$(PYTHON) flow/run.py

# -----------------------------------------------------------------------------
# Test command: unit tests, sign-off of every configuration, pending list
# -----------------------------------------------------------------------------
# The sign-off carries the whole mismatch run of the merge bench: 30 samples
# at ss, each of N = 16, 17, 22, 23 and 24.
test: netlists layout
	@status=0; \
	$(MAKE) --no-print-directory unit || status=1; \
	$(MAKE) --no-print-directory signoff || status=1; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

unit:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@status=0; for config in $(CONFIGS); do \
	  signoff run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
