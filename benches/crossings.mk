PYTHON ?= .venv/bin/python
SIGNOFF ?= signoff

.PHONY: crossings

# BLOCK BENCHES AT THE CROSSINGS
# outside CI; about half an hour with two simulations at a time
crossings:
	$(PYTHON) tools/crossings.py --config benches/crossings.toml --out build/crossings --signoff $(SIGNOFF)
