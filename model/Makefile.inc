# REAL-NUMBER MODEL
MODEL_KIT_VERILOG = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
MODEL_SOURCES = model/latchmatch.sv model/lm_core.sv rtl/lm_ctrl.sv

.PHONY: model model-compile model-decks

# the model bench at typ: block runs, the model in Icarus and one transistor search
model: build model-compile
	$(SIGNOFF) sim signoff/latchmatch.toml model --corner typ -j 2 --out build/model

model-compile:
	mkdir -p build/model
	iverilog -g2012 -gno-specify -s tb_model -o build/model/tb_model.vvp model/tb_model.sv $(MODEL_SOURCES) \
	  $(MODEL_KIT_VERILOG)/sg13g2_stdcell.v $(MODEL_KIT_VERILOG)/sg13g2_udp.v

# the block decks are typed out by a script; this fails if they differ from it
model-decks: setup
	mkdir -p build/regen/model
	$(PYTHON) benches/model/decks.py build/regen/model
	cmp build/regen/model/sense.sp benches/model/sense.sp
	cmp build/regen/model/ctrl.sp benches/model/ctrl.sp
