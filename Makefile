# fabricpll: tests, sign-off and the long runs
PYTHON := .venv/bin/python
CONFIG := signoff/fabricpll.toml
export MPLBACKEND := Agg

.PHONY: venv test pytest signoff lock settle tuning phase-noise crossings tables buffers buffer-mismatch pump wincmp tspc band-ramp logic logic-lint wire-sweep quadrature-plot clean

venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# the tests and the whole sign-off, as CI runs them
test: venv
	$(PYTHON) -m pytest -q tests
	@echo "--- signoff/pending: rows, cells, benches and faults not yet met or built"
	@cat signoff/pending
	signoff run $(CONFIG)

pytest: venv
	$(PYTHON) -m pytest -q tests

signoff: venv
	signoff run $(CONFIG)

# whole transistor loop at typical, ratio 16, with the lock-transient plot
lock: venv
	FABRICPLL_CORNER=typical $(PYTHON) benches/loop.py --plot doc/plots/lock-transient.png

# settling run at typical, behavioural oscillator and dividers, with its transient plot
settle: venv
	FABRICPLL_CORNER=typical $(PYTHON) benches/settle.py --plot doc/plots/settle-transient.png

# oscillator tuning curves at typical
tuning: venv
	FABRICPLL_CORNER=typical $(PYTHON) -m fabricpll.bands --plot doc/plots/tuning-curves.png

# phase noise by source in lock at typical, the noise bench's worst ratio
phase-noise: venv
	FABRICPLL_CORNER=typical $(PYTHON) benches/noise.py --plot doc/plots/phase-noise.png

# release gate and phase buffers at one corner, outside CI (BUFFERS_FLAGS=--wire2x or --power-up)
CORNER ?= typical
buffers: venv
	$(PYTHON) benches/buffers.py --corner $(CORNER) $(BUFFERS_FLAGS)

# the four output phases of the quadrature bench's worst seed at the slow corner, all 20 seeds
quadrature-plot: venv
	FABRICPLL_CORNER=slow $(PYTHON) benches/quadrature.py --plot doc/plots/quadrature-phases.png

# threshold mismatch of the release gate and buffers from ideal phase sources, 20 seeds
# (MISMATCH_FLAGS=--wire2x, --sensitivity, --seeds or --max-step)
buffer-mismatch: venv
	$(PYTHON) -m fabricpll.quadrature --corner $(CORNER) $(MISMATCH_FLAGS)

# pump currents, PFD charge, preset and window comparator at one corner, outside CI
pump: venv
	FABRICPLL_CORNER=$(CORNER) $(PYTHON) benches/pump.py pump preset preset-bench window

# window comparator trips and preset level at both supply ends with the blocks bench's seed, outside CI
# (WINCMP_FLAGS=--seed N, or --sensitivity for each device's share of the trips' sigma)
wincmp: venv
	$(PYTHON) -m fabricpll.wincmp --corner $(CORNER) $(WINCMP_FLAGS)

# TSPC division check at one corner, outside CI (TSPC_FLAGS=--sweep, --clk-ghz, --ratios, --release-periods)
tspc: venv
	$(PYTHON) -m fabricpll.tspc_check build/tspc/$(CORNER) --corner $(CORNER) $(TSPC_FLAGS)

# band cells with slow high at one corner, outside CI: the operating-point pair at bands 15 and 5
# and the current ramp of a code step
band-ramp: venv
	$(PYTHON) -m fabricpll.band_ramp --corner $(CORNER) --band 5

# Each block's shortest bench at the two crossing corners and the two pairings of passives
# against transistors, outside CI. Every run's figures land in build/crossings/BENCH-CORNER.txt;
# make -j2 crossings runs two at a time.
CROSSING_CORNERS := slow_cold fast_hot slow_passives_low fast_passives_high
CROSSING_BENCHES := blocks pump startup qdiv_lock
CROSSING_RUNS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench)-$(corner).txt))

crossings: venv $(CROSSING_RUNS)

build/crossings/%.txt: venv
	@mkdir -p $(@D)
	signoff sim benches/crossings.toml $(word 1,$(subst -, ,$*)) --corner $(word 2,$(subst -, ,$*)) \
		--out build/crossings/$* > $@.log 2>&1 || { cat $@.log; exit 1; }
	mv $@.log $@
	cat $@

# the logic's closed-loop cases and reset test (LOGIC_FLAGS=--standin before the model lands)
logic: venv
	$(PYTHON) benches/logic.py $(LOGIC_FLAGS)

# the logic read by slang and synthesised by yosys; no latch may be inferred
LOGIC_SOURCES ?= $(sort $(wildcard rtl/*.sv))
LOGIC_TOP ?= pll_control
LOGIC_LINT_LOG ?= build/logic-lint.log

logic-lint:
	@mkdir -p $(dir $(LOGIC_LINT_LOG))
	yosys -q -l $(LOGIC_LINT_LOG) -p "read_slang $(LOGIC_SOURCES) --top $(LOGIC_TOP); \
		synth -top $(LOGIC_TOP); check -assert; \
		select -assert-none t:\$$_DLATCH* t:\$$dlatch* t:\$$_SR_* t:\$$sr; stat"

# gm/ID and delay tables from the kit
tables: venv
	$(PYTHON) scripts/sweep_tables.py

clean:
	rm -rf build

# quadrature path margins with every quadrature wire load at 1x to 4x, outside CI; writes
# doc/wire-sweep.csv, misses and failed runs too (WIRE_CORNERS, WIRE_MULTIPLES, WIRE_JOBS)
WIRE_CORNERS ?= typical slow fast
WIRE_MULTIPLES ?= 1 2 3 4
WIRE_JOBS ?= 2
wire-sweep: venv
	$(PYTHON) scripts/wire_sweep.py --corners $(WIRE_CORNERS) --multiples $(WIRE_MULTIPLES) --jobs $(WIRE_JOBS)
