# CONTROLLER BENCH
# The bench drives the macro's model, and the reset test lm_ctrl with the test fixture.
# ctrl-bench-fixture runs the bench on lm_ctrl and the fixture instead of the model.
PYTHON ?= .venv/bin/python

.PHONY: ctrl-bench ctrl-bench-fixture
ctrl-bench: setup
	$(PYTHON) -m lm.ctrl_bench --out build/ctrl_bench/model

ctrl-bench-fixture: setup
	$(PYTHON) -m lm.ctrl_bench --dut fixture --out build/ctrl_bench/fixture
