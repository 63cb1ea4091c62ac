# fabricpll: tests, sign-off and the long runs
PYTHON := .venv/bin/python
CONFIG := signoff/fabricpll.toml
export MPLBACKEND := Agg

.PHONY: venv test pytest signoff lock settle tuning tables clean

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

# gm/ID and delay tables from the kit
tables: venv
	$(PYTHON) scripts/sweep_tables.py

clean:
	rm -rf build
