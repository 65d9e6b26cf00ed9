PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff

.PHONY: full-write wake-sweep

# FULL WRITE RUN AND WAKE SEARCH SWEEP
# outside CI; CORNERS=typ,slow_cold picks corners, OFFSETS=0,1.5 or 0:3:0.5 the wake points in ns
SWEEP_CORNERS = $(if $(CORNERS),--corners $(CORNERS))
SWEEP_OFFSETS = $(if $(OFFSETS),--offsets $(OFFSETS))

full-write: build
	$(PYTHON) tools/sweeps.py full-write --config benches/sweeps.toml --out build/sweeps --signoff $(SIGNOFF) \
	  -j $(JOBS) $(SWEEP_CORNERS)

wake-sweep: build
	$(PYTHON) tools/sweeps.py wake-sweep --config benches/sweeps.toml --out build/sweeps --signoff $(SIGNOFF) \
	  -j $(JOBS) $(SWEEP_CORNERS) $(SWEEP_OFFSETS)
