# Channel model and the logic's own benches

MODEL_SOURCES := model/model_run.sv model/rapsic_model.sv $(wildcard rtl/*.sv)
MODEL_VVP := build/model/model_run.vvp

.PHONY: model logic reset
model: $(MODEL_VVP)

$(MODEL_VVP): $(MODEL_SOURCES)
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $(MODEL_SOURCES)

# calibration testbench and reset test, outside sign-off
logic:
	$(PYTHON) benches/logic.py

reset:
	$(PYTHON) benches/reset.py
