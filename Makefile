# MAHTIX build
PYTHON ?= python3
BUILD := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

.PHONY: all netlist model test loop loop-long dco jitter wire-loads flow clean

all: netlist cosim model

# Run the unit tests of the measurements and the logic, and the logic bench
test: netlist cosim
	$(PYTHON) -m pytest -q
	$(MAKE) logic-test
	$(PYTHON) benches/logic.py --require-pass

# Prove lock at typical in both modes: the fitted settling run and ten transistor cycles started in
# lock, each mode's runs plotted
loop: all
	@mkdir -p doc/plots
	$(PYTHON) benches/loop.py --corner tt --fallback 0 --plot doc/plots/loop_tt_rs.png
	$(PYTHON) benches/loop.py --corner tt --fallback 1 --plot doc/plots/loop_tt_fb.png

# Run the whole transistor deck once from mid-scale in gear 0 for up to 300 cycles, outside CI (about four
# hours of one core)
loop-long: all
	@mkdir -p doc/plots
	$(PYTHON) benches/loop.py --corner tt --fallback 0 --long 300 --plot doc/plots/loop_long_tt_rs.png

# Estimate the random jitter at ss in both modes from device noise, and plot its phase noise by source
JITTER_WORKERS ?= 2
jitter: all
	@mkdir -p doc/plots
	$(PYTHON) benches/jitter.py --corner ss --workers $(JITTER_WORKERS) --plot doc/plots/jitter_ss.png

# Place and route the logic with the kit's OpenROAD flow, and time it at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# Write the table of doc/wire_loads.rst from the values of the last whole signoff run, named by RUN
wire-loads:
	$(PYTHON) -m mahtix.wire_loads $(BUILD)/signoff/mahtix/spec/values.csv --run "$(RUN)"

# Compile the Verilog-A oscillator of the behavioural loop
model: $(BUILD)/model/dco.osdi $(BUILD)/model/vco.osdi

# Sweep the oscillator at typical
dco: all
	$(PYTHON) benches/dco.py --corner tt

# Netlist every leaf schematic as a subcircuit
netlist: $(NETLISTS) $(BUILD)/netlist/kitcells.spice

$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; rm -f $@; exit 1; }

# Convert the kit's standard cells for ngspice
$(BUILD)/netlist/kitcells.spice: tools/kitcells.py
	@mkdir -p $(@D)
	$(PYTHON) tools/kitcells.py $@

-include mk/*.mk

clean:
	rm -rf $(BUILD)
