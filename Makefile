# MAHTIX build
PYTHON ?= python3
BUILD := build
LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=$(BUILD)/netlist/%.spice)
XSCHEM_HOME := $(abspath $(BUILD)/xschem-home)

.PHONY: all netlist model test loop loop-long dco crossings trim-check jitter wire-loads wire2x area ci-time flow clean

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

# Run the loop bench at tt in reduced swing with the wire loads doubled, outside CI (about an hour of
# CPU), and write its lock and spur to doc/wire_loads_loop_table.rst, failures too, beside the nominal
# figures of the last whole signoff run where one is there. RUN names the commit.
WIRE2X_VALUES := $(wildcard $(BUILD)/signoff/mahtix/spec/values.csv)
wire2x: all
	@test -n "$(RUN)" || { echo "name the run: make wire2x RUN=\"the loop bench on commit ...\""; exit 1; }
	@mkdir -p $(BUILD)/wire2x
	$(PYTHON) benches/loop.py --corner tt --fallback 0 --cwire 3e-16 >$(BUILD)/wire2x/loop.log 2>&1; \
		status=$$?; cat $(BUILD)/wire2x/loop.log; \
		$(PYTHON) -m mahtix.wire_loads $(WIRE2X_VALUES) --loop-log $(BUILD)/wire2x/loop.log --run "$(RUN)" \
		&& exit $$status

# Write doc/area.rst from the netlists and the flow bench of the last whole signoff run, named by RUN
area: netlist
	$(PYTHON) -m mahtix.area --flow-log $(BUILD)/signoff/mahtix/spec/flow/tt/command.log --run "$(RUN)"

# Print each run's start, end, wall time and CPU from the last whole signoff run
ci-time:
	$(PYTHON) tools/ci_time.py $(BUILD)/signoff/mahtix

# Compile the Verilog-A oscillator of the behavioural loop
model: $(BUILD)/model/dco.osdi $(BUILD)/model/vco.osdi

# Sweep the oscillator at typical
dco: all
	$(PYTHON) benches/dco.py --corner tt

# Run the dco bench once at each crossing of the specification's ranges, outside CI, two points at a
# time at the lowest priority. A point that fails fails the target once the others have run.
CROSSINGS := ss_cold ff_hot_low ss_fast_passives ff_slow_passives
CROSSING_JOBS ?= 2
CROSSING_ss_cold := --corner ss --temp -40 --vdd 0.665
CROSSING_ff_hot_low := --corner ff --temp 125 --vdd 0.665
CROSSING_ss_fast_passives := --corner ss --rscale 0.8 --cscale 0.8
CROSSING_ff_slow_passives := --corner ff --rscale 1.2 --cscale 1.2

crossings: all
	$(MAKE) -k -j$(CROSSING_JOBS) $(CROSSINGS:%=crossing-%)

crossing-%:
	@test -n "$(CROSSING_$*)" || { echo "no crossing named $*"; exit 1; }
	@mkdir -p $(BUILD)/crossings
	@echo "crossing $*: dco bench $(CROSSING_$*), log in $(BUILD)/crossings/$*.log"
	@nice -n 19 $(PYTHON) benches/dco.py $(CROSSING_$*) --runs dco_$* >$(BUILD)/crossings/$*.log 2>&1 \
		&& grep '_ghz\|_pct\|cpu_s' $(BUILD)/crossings/$*.log | sed 's/^/crossing $*: /' \
		|| { tail -5 $(BUILD)/crossings/$*.log | sed 's/^/crossing $*: /'; exit 1; }

# Read the comparator's table both ways, by the transient of every trim code and by the operating
# points with comparator copies that the benches use, at every point of the dco bench, outside CI
TRIM_CHECK_JOBS ?= 4
trim-check: all
	nice -n 19 $(PYTHON) tools/trim_check.py --jobs $(TRIM_CHECK_JOBS)

# Netlist every leaf schematic as a subcircuit
netlist: $(NETLISTS) $(BUILD)/netlist/kitcells.spice

$(BUILD)/netlist/%.spice: xschem/%.sch $(wildcard xschem/asap7/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem --rcfile xschem/xschemrc -n -s -q -x --tcl 'set undo_type memory' -o $(@D) $<
	@grep -q '^\.subckt $*\b' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* has a missing symbol"; rm -f $@; exit 1; }
	@! awk '/^\+/ && comment { found = 1 } { comment = / \$$ / } END { exit !found }' $@ \
		|| { echo "netlist of $* wraps a device's reason onto a continuation line: shorten it"; rm -f $@; exit 1; }

# Convert the kit's standard cells for ngspice
$(BUILD)/netlist/kitcells.spice: tools/kitcells.py
	@mkdir -p $(@D)
	$(PYTHON) tools/kitcells.py $@

-include mk/*.mk

clean:
	rm -rf $(BUILD)
