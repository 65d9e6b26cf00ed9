# CONTROLLER FLOW
# the stock OpenROAD flow on lm_ctrl, from the RTL to detailed route, into build/flow
PYTHON ?= .venv/bin/python

.PHONY: ctrl-flow
ctrl-flow:
	$(PYTHON) flow/run_flow.py
