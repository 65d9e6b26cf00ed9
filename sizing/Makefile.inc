PYTHON ?= .venv/bin/python

.PHONY: tables tables-check

tables:
	$(PYTHON) sizing/tables.py --out sizing

tables-check:
	$(PYTHON) sizing/tables.py --out build/sizing/check --compare sizing
