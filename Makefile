PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC)
XSCHEM_TCL := set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELLS := aqc bias fine_core
RTL := rtl/clock_gate.sv rtl/stop_sync.sv rtl/lfsr9.sv rtl/frame_shift.sv rtl/chrono_logic.sv

.PHONY: all netlists logic test check conversion blocks clean
all: netlists logic

netlists: $(CELLS:%=build/netlist/%.spice) $(CELLS:%=build/lvs/%.spice)
logic: build/logic/chrono_cosim.so build/logic/chrono_logic.json

# SIMULATION AND LVS NETLISTS
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL)' -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^.subckt $*' $@

build/lvs/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl '$(XSCHEM_TCL); set lvs_netlist 1; set lvs_ignore 1' -o $(@D) -N $(@F) $< >/dev/null
	@grep -q '^.subckt $*' $@

# LOGIC
build/logic/chrono_cosim.so: $(RTL) rtl/chrono_cosim.v
	@mkdir -p $(@D)
	cd $(@D) && ngspice vlnggen -- -sv $(RTL:%=$(CURDIR)/%) $(CURDIR)/rtl/chrono_cosim.v > vlnggen.log 2>&1 || (tail -20 vlnggen.log; exit 1)
	@test -s $@

build/logic/chrono_logic.json: $(RTL) flow/synth.tcl
	@mkdir -p $(@D)
	TMPDIR=/tmp LIBERTY=$(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib yosys -q -c flow/synth.tcl -l build/logic/synth.log > /dev/null

.PHONY: logic-bench
logic-bench: logic
	@mkdir -p build/logic/bench
	SIGNOFF_DIR=$(CURDIR)/build/logic/bench python3 benches/logic.py

# CHECKS
test: all
	python3 -m pytest -q -p no:cacheprovider tests

# The configurations run side by side, each into its own log, printed when all are done.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

check: test
	@status=0; pids=""; \
	for config in $(CONFIGS); do signoff run $$config > build/$$(basename $$config .toml).check.log 2>&1 & pids="$$pids $$!"; done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/$$(basename $$config .toml).check.log; done; \
	exit $$status

conversion: all
	signoff sim signoff/foyer_chrono.toml frame --corner tt

blocks: netlists build/netlist/sampler.spice
	signoff sim benches/blocks.toml aqc_tb sampler_tb --corner tt,slow,fast

clean:
	rm -rf build

# LAYOUT
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON := $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)

.PHONY: layout layout-png
all: layout
layout: build/layout/fine_core.gds

# Magic exits with 0 after a Tcl error, so the log is checked and no older
# GDS is left behind.
build/layout/fine_core.gds: layout/fine_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && $(MAGIC) $(CURDIR)/layout/fine_core.tcl > magic.log 2>&1 < /dev/null || (tail -20 magic.log; exit 1)
	@! grep -A3 '^Error' $(@D)/magic.log
	@test -s $@

layout-png: build/layout/fine_core.gds layout/png.py
	$(KLAYOUT_PYTHON) layout/png.py $< doc/layout.png

# DATASHEET PLOTS
# From the runs that `make check` leaves in build/signoff.
.PHONY: plots
plots: layout-png
	python3 doc/plots.py build/signoff/foyer_chrono doc

# ROUTED LOGIC
FLOW_RESULTS := build/flow/results/sky130hd/chrono_logic/base
FLOW_INPUTS := $(RTL) flow/config.mk flow/chrono_logic.sdc flow/no_tree.tcl

.PHONY: flow
all: flow
flow: build/flow/clock_load.spice build/flow/chrono_logic.spice

# The stock flow does not see changes to its configuration, so it starts
# afresh. It runs in build/flow, where the extractor drops a scratch file, and
# with a HOME of its own there, because Yosys and KLayout keep history and
# settings under HOME.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_INPUTS)
	rm -rf build/flow/results build/flow/logs build/flow/reports build/flow/objects build/flow/home
	@mkdir -p build/flow/home
	cd build/flow && HOME=$(CURDIR)/build/flow/home TMPDIR=/tmp $(MAKE) -f $(FLOW_HOME)/Makefile \
		DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow PDK_ROOT=$(PDK_ROOT) NUM_CORES=2 \
		finish > flow.log 2>&1 || (tail -30 flow.log; exit 1)
	@test -s $(FLOW_RESULTS)/6_final.odb -a -s $(FLOW_RESULTS)/6_final.spef

build/flow/clock_load.spice: $(FLOW_RESULTS)/6_final.odb flow/measure.tcl
	rm -f $@
	LIBERTY=$(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib FIGURES=build/flow/typical.figures CLOCK_LOAD=$@ \
		openroad -no_init -no_splash -exit flow/measure.tcl > build/flow/measure.log 2>&1 || (tail -20 build/flow/measure.log; exit 1)
	@test -s $@

# The routed cells with the wire capacitance of every net, for benches supply
# and powerdown.
build/flow/chrono_logic.spice: $(FLOW_RESULTS)/6_final.odb flow/routed_spice.py spice/logic_cosim.spice
	python3 flow/routed_spice.py $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
		$(HD)/spice/sky130_fd_sc_hd.spice spice/logic_cosim.spice chrono_logic $@

# CROSSINGS, OUTSIDE CI
CROSSINGS_JOBS ?= 4
CROSSINGS := ss_cold_rc_low_1v62,ss_cold_rc_low_1v98,ff_hot_rc_high_1v62,ff_hot_rc_high_1v98,tt_rc_high,tt_rc_low,ss_hot_1v62,ss_hot_1v98,ff_cold_1v62,ff_cold_1v98

# Four independent runs, so `make -j4 crossings` runs them side by side
CROSSING_RUNS := crossings-extracted crossings-schematic ring-extracted ring-schematic
.PHONY: crossings $(CROSSING_RUNS)
crossings: $(CROSSING_RUNS)
	python3 benches/crossings.py build/signoff doc/crossings.md
crossings-extracted: all build/netlist/sampler.spice
	signoff sim benches/crossings.toml aqc_tb sampler_tb ring --corner $(CROSSINGS) -j $(CROSSINGS_JOBS) --out build/signoff/crossings
crossings-schematic: all
	signoff sim benches/crossings.toml ring --corner $(CROSSINGS) --schematic -j $(CROSSINGS_JOBS) --out build/signoff/crossings_schematic
ring-extracted: all
	signoff sim signoff/foyer_chrono.toml ring -j $(CROSSINGS_JOBS) --out build/signoff/ring_extracted
# The ring is sized for its drawn wiring, so on the unwired schematic the range
# row misses and signoff sim exits 1; crossings.py still fails on any run
# that gave no period.
ring-schematic: all
	-signoff sim signoff/foyer_chrono.toml ring --schematic -j $(CROSSINGS_JOBS) --out build/signoff/ring_schematic
