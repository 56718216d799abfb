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

# Run the filter and register test in manual mode, and the test of the co-simulation wrapper
logic-test: $(BUILD)/logic/test/Vmahtix_ctrl_test $(BUILD)/logic/cosim_test/Vmahtix_cosim_test
	$(BUILD)/logic/test/Vmahtix_ctrl_test
	$(BUILD)/logic/cosim_test/Vmahtix_cosim_test

$(BUILD)/logic/cosim_test/Vmahtix_cosim_test: rtl/test/mahtix_cosim_test.sv rtl/test/mahtix_test_check.svh $(COSIM_RTL)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing --build-jobs 2 -Wno-fatal --top-module mahtix_cosim_test -Irtl/test --Mdir $(@D) \
		-o Vmahtix_cosim_test rtl/test/mahtix_cosim_test.sv $(COSIM_RTL) >$(@D)/build.log 2>&1 \
		|| { tail -40 $(@D)/build.log; exit 1; }

$(BUILD)/logic/test/Vmahtix_ctrl_test: rtl/test/mahtix_ctrl_test.sv rtl/test/mahtix_ctrl_signals.svh rtl/test/mahtix_test_check.svh $(LOGIC_RTL)
	@mkdir -p $(@D)
	$(VERILATOR) --binary --timing --build-jobs 2 -Wno-fatal --top-module mahtix_ctrl_test -Irtl/test --Mdir $(@D) \
		-o Vmahtix_ctrl_test rtl/test/mahtix_ctrl_test.sv $(LOGIC_RTL) >$(@D)/build.log 2>&1 \
		|| { tail -40 $(@D)/build.log; exit 1; }

# Build the d_cosim libraries: the logic as it is, and the same logic in a wrapper that drives the
# preset codes from time zero until the logic's own outputs reach them, for decks that start in lock
cosim: $(COSIM_DIR)/mahtix_cosim.so $(COSIM_DIR)_preset/mahtix_cosim.so

# vlnggen's shim tests output bits with an int shift, which reads bits 31 and up of the
# 55-bit output wrongly, so a copy with 64-bit shifts is compiled in its place. vlnggen
# names the library after a .v source and writes a bare ".so" for .sv sources.
# $(call vlnggen,folder,extra Verilator arguments)
define vlnggen
	rm -rf $(1)
	@mkdir -p $(1)/shim
	cp -r $(NGSPICE_SCRIPTS)/src $(1)/shim/src
	sed -i 's/(1 << /(1ULL << /g' $(1)/shim/src/verilator_shim.cpp
	echo "set sourcepath = ( $(abspath $(1)/shim) $(NGSPICE_SCRIPTS) )" >$(1)/.spiceinit
	cd $(1) && $(NGSPICE) -b $(NGSPICE_SCRIPTS)/vlnggen -- --top-module mahtix_cosim --build-jobs 2 $(2) \
		$(abspath $(COSIM_RTL)) >vlnggen.log 2>&1 || { tail -40 vlnggen.log; exit 1; }
	@test -f $(1)/.so || { tail -40 $(1)/vlnggen.log; exit 1; }
	mv $(1)/.so $(1)/mahtix_cosim.so
endef

$(COSIM_DIR)/mahtix_cosim.so: $(COSIM_RTL)
	$(call vlnggen,$(COSIM_DIR),)

$(COSIM_DIR)_preset/mahtix_cosim.so: $(COSIM_RTL)
	$(call vlnggen,$(COSIM_DIR)_preset,-GPRESET_START=1)
