PYTHON := .venv/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all setup build macro-typ sweep-ctrl-power test pytest signoff generated regen-check clean

all: build

include syn/Makefile.inc
include sizing/Makefile.inc

# SETUP
setup: .venv/done
.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# BUILD
build: setup ctrl

# GENERATED NETLISTS AND STIMULI
generated: setup
	$(PYTHON) tools/gen_array.py macro/lm_array.spice
	$(PYTHON) -m lm.stimulus macro benches/macro_stim.inc
	$(PYTHON) -m lm.stimulus wake benches/wake_stim.inc

regen-check: setup
	mkdir -p build/regen
	$(PYTHON) tools/gen_array.py build/regen/lm_array.spice
	$(PYTHON) -m lm.stimulus macro build/regen/macro_stim.inc
	$(PYTHON) -m lm.stimulus wake build/regen/wake_stim.inc
	cmp build/regen/lm_array.spice macro/lm_array.spice
	cmp build/regen/macro_stim.inc benches/macro_stim.inc
	cmp build/regen/wake_stim.inc benches/wake_stim.inc
	cmp build/regen/storage_probe.inc benches/storage_probe.inc

# RUNS
macro-typ: build
	$(SIGNOFF) sim signoff/latchmatch.toml macro --corner typ -j 1

# SWEEPS
# search at each entry step, sleep against clk, short sleep pulses; CORNER=slow_cold and so on
CORNER ?= typ
sweep-ctrl-power: build
	$(PYTHON) tools/sweep_ctrl_power.py $(CORNER) -j $(JOBS)

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/latchmatch.toml -j $(JOBS)

test: pytest regen-check signoff

clean:
	rm -rf build
