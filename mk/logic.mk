# Logic: self-test and co-simulation library
VERILATOR ?= verilator
NGSPICE ?= ngspice
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v $(NGSPICE)))../share/ngspice/scripts)
LOGIC_RTL := rtl/mahtix_ctrl.sv
COSIM_RTL := rtl/mahtix_cosim.sv $(LOGIC_RTL)
COSIM_DIR := $(BUILD)/cosim

.PHONY: logic-test logic cosim

# Run the closed-loop bench and the reset test, as signoff does
logic:
	$(PYTHON) benches/logic.py

# Run the filter and register test in manual mode
logic-test: $(BUILD)/logic/test/Vmahtix_ctrl_test
	$<

$(BUILD)/logic/test/Vmahtix_ctrl_test: rtl/test/mahtix_ctrl_test.sv rtl/test/mahtix_ctrl_signals.svh $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing --build-jobs 2 -Wno-fatal --top-module mahtix_ctrl_test -Irtl/test --Mdir $(@D) \
		-o Vmahtix_ctrl_test rtl/test/mahtix_ctrl_test.sv $(LOGIC_RTL) >$(@D)/build.log 2>&1 \
		|| { tail -40 $(@D)/build.log; exit 1; }

# Build the d_cosim library
cosim: $(COSIM_DIR)/mahtix_cosim.so

# vlnggen's shim tests output bits with an int shift, which reads bits 31 and up of the
# 55-bit output wrongly, so a copy with 64-bit shifts is compiled in its place. vlnggen
# names the library after a .v source and writes a bare ".so" for .sv sources.
$(COSIM_DIR)/mahtix_cosim.so: $(COSIM_RTL)
	rm -rf $(COSIM_DIR)
	@mkdir -p $(COSIM_DIR)/shim
	cp -r $(NGSPICE_SCRIPTS)/src $(COSIM_DIR)/shim/src
	sed -i 's/(1 << /(1ULL << /g' $(COSIM_DIR)/shim/src/verilator_shim.cpp
	echo "set sourcepath = ( $(abspath $(COSIM_DIR)/shim) $(NGSPICE_SCRIPTS) )" >$(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && $(NGSPICE) -b $(NGSPICE_SCRIPTS)/vlnggen -- --top-module mahtix_cosim --build-jobs 2 \
		$(abspath $(COSIM_RTL)) >vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { tail -40 $(COSIM_DIR)/vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@
