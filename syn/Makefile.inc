# CONTROLLER
PYTHON ?= .venv/bin/python
YOSYS ?= yosys
CTRL_BUILD := build/ctrl
CTRL_STDCELL = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell

.PHONY: ctrl
ctrl: $(CTRL_BUILD)/lm_ctrl.json $(CTRL_BUILD)/lm_ctrl.v $(CTRL_BUILD)/lm_ctrl.spice

# syn/lm_ctrl.ys reads the kit through the build/ctrl/stdcell link.
$(CTRL_BUILD)/lm_ctrl.json $(CTRL_BUILD)/lm_ctrl.v &: rtl/lm_ctrl.sv syn/lm_ctrl.ys
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -d "$(CTRL_STDCELL)" || { echo "no standard cells at $(CTRL_STDCELL)" >&2; exit 1; }
	mkdir -p $(CTRL_BUILD)
	rm -f $(CTRL_BUILD)/lm_ctrl.json $(CTRL_BUILD)/lm_ctrl.v
	ln -sfn $(CTRL_STDCELL) $(CTRL_BUILD)/stdcell
	TMPDIR=/tmp $(YOSYS) -q -l $(CTRL_BUILD)/yosys.log -s syn/lm_ctrl.ys

$(CTRL_BUILD)/lm_ctrl.spice: $(CTRL_BUILD)/lm_ctrl.json tools/netlist_spice.py
	$(PYTHON) tools/netlist_spice.py $(CTRL_BUILD)/lm_ctrl.json -o $@ \
	  --kit-spice $(CTRL_STDCELL)/spice/sg13g2_stdcell.spice
