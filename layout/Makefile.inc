PYTHON ?= .venv/bin/python

.PHONY: layout

# lm_mlsense and lm_senseclk, each its own top cell in its own GDS
layout:
	$(PYTHON) layout/core.py build/layout
