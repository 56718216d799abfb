# Behavioural model: Verilog-A DCO and the loop around the logic
OPENVAF ?= openvaf
MODEL_DIR := $(BUILD)/model

.PHONY: model-loop model-registers model-phase

$(MODEL_DIR)/%.osdi: model/%.va
	@mkdir -p $(@D)
	$(OPENVAF) $< -o $@

# Lock the loop from the tracking and acquisition gears
model-loop: $(MODEL_DIR)/dco.osdi $(BUILD)/cosim/mahtix_cosim.so
	$(PYTHON) model/run_model.py loop

# Write and read back registers through d_cosim
model-registers: $(BUILD)/cosim/mahtix_cosim.so
	$(PYTHON) model/run_model.py registers

# Check the DCO phase over 2 us
model-phase: $(MODEL_DIR)/dco.osdi
	$(PYTHON) model/run_model.py phase
