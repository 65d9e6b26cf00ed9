PYTHON := .venv/bin/python
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)
export PATH := $(CURDIR)/.venv/bin:$(PATH)

.PHONY: all setup build macro-typ sweep-ctrl-power search-step test pytest signoff layout-checks generated regen-check clean

all: build

include syn/Makefile.inc
include sizing/Makefile.inc
include layout/Makefile.inc
include benches/crossings.mk
include flow/Makefile.inc
include model/Makefile.inc
include benches/sweeps.mk
include tb/Makefile.inc

# SETUP
setup: .venv/done
.venv/done: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# BUILD
build: setup ctrl layout

# GENERATED NETLISTS AND STIMULI
generated: setup
	$(PYTHON) tools/gen_array.py macro/lm_array.spice
	$(PYTHON) -m lm.stimulus macro benches/macro_stim.inc
	$(PYTHON) -m lm.stimulus wake benches/wake_stim.inc
	$(PYTHON) -m lm.stimulus search benches/search_stim.inc
	$(PYTHON) -m lm.stimulus full_write benches/full_write_stim.inc
	$(PYTHON) -m lm.stimulus wake_sweep benches/wake_sweep_stim.inc

regen-check: setup
	mkdir -p build/regen
	$(PYTHON) tools/gen_array.py build/regen/lm_array.spice
	$(PYTHON) -m lm.stimulus macro build/regen/macro_stim.inc
	$(PYTHON) -m lm.stimulus wake build/regen/wake_stim.inc
	$(PYTHON) -m lm.stimulus search build/regen/search_stim.inc
	$(PYTHON) -m lm.stimulus full_write build/regen/full_write_stim.inc
	$(PYTHON) -m lm.stimulus wake_sweep build/regen/wake_sweep_stim.inc
	cmp build/regen/lm_array.spice macro/lm_array.spice
	cmp build/regen/macro_stim.inc benches/macro_stim.inc
	cmp build/regen/wake_stim.inc benches/wake_stim.inc
	cmp build/regen/search_stim.inc benches/search_stim.inc
	cmp build/regen/full_write_stim.inc benches/full_write_stim.inc
	cmp build/regen/wake_sweep_stim.inc benches/wake_sweep_stim.inc
	cmp build/regen/storage_probe.inc benches/storage_probe.inc

# RUNS
macro-typ: build
	$(SIGNOFF) sim signoff/latchmatch.toml macro --corner typ -j 1

# SWEEPS
# search at each entry step, sleep against clk, short sleep pulses; CORNER=slow_cold and so on
CORNER ?= typ
sweep-ctrl-power: build
	$(PYTHON) tools/sweep_ctrl_power.py $(CORNER) -j $(JOBS)

# the search deck at the macro bench's 100 ps step and at its own 5 ps bound
search-step: build
	for step in 5 100; do \
	  $(SIGNOFF) sim signoff/latchmatch.toml search --corner slow_cold,slow_hot --at step_ps=$$step -j 2 \
	    --out build/search_step/$$step || exit 1; \
	done

pytest: build
	$(PYTHON) -m pytest -q tests

# every configuration in signoff/; the limits file is included by latchmatch.toml
CONFIGS = $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUT_CELLS = lm_mlsense lm_senseclk

signoff: build
	status=0; for config in $(CONFIGS); do \
	  $(SIGNOFF) run $$config -j $(JOBS) --out build/signoff/$$(basename $$config .toml) || status=1; \
	done; exit $$status

# GEOMETRY AND KIT RULES OF THE DRAWN CORE
layout-checks: layout
	mkdir -p build/layout
	$(PYTHON) -m lm.geometry build/layout/lm_mlsense.gds --cell lm_mlsense --matched layout/matched.toml \
	  --rst build/layout/geometry_lm_mlsense.rst
	$(PYTHON) -m lm.geometry build/layout/lm_senseclk.gds --cell lm_senseclk --matched layout/matched.toml \
	  --rst build/layout/geometry_lm_senseclk.rst
	for cell in $(LAYOUT_CELLS); do $(PYTHON) -m lm.kit_rules build/layout/$$cell.gds --cell $$cell || exit 1; done

test: pytest regen-check model-decks layout-checks signoff

clean:
	rm -rf build
