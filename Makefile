# LNA build, benches and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem-home)
LEAVES := cascode cb_steer bias_mirror cascode_bias level_up output_match rf_esd
CORE_LEAVES := cascode cb_steer bias_mirror cascode_bias level_up
NETLIST := build/netlist
BENCHES := sparam noise iip3 dc function edges reference_step powerup brownout steps noise_steps logic
VENV := build/venv
# the benches' measurement scripts run on the project's own Python packages
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := signoff/lna.toml signoff/lna_core.toml signoff/output_match.toml signoff/rf_esd.toml
CROSSINGS := slow_cold_high_supply fast_hot_low_supply slow_with_fast_passives fast_with_slow_passives
CROSSING_BENCHES := sparam noise dc core_dc edges reference_step steps gain_change vdd_loss powerup brownout supply_impedance
CROSSING_RUNS := build/crossings
TOUCHSTONE := build/touchstone
CORNERS := tt slow_cold slow_hot fast_cold
SWEEP_RUNS := build/sweeps
# runs at a time in the sweeps
PARALLEL ?= 2
LAYOUT := build/layout
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# KLayout's own Python, which loads the kit's PCells
PYTHON_EXE ?= /opt/eda/bin/python3
RTL := rtl/lna_ctrl.sv
LOGIC := build/logic

# a recipe that fails leaves no half-made target behind
.DELETE_ON_ERROR:

.PHONY: all netlists layout logic flow layout-plot venv test test-meas signoff bench-tt crossings sweeps touchstone plots clean

all: netlists layout venv logic

netlists: $(NETLIST)/lna_core.spice $(NETLIST)/output_match.spice $(NETLIST)/rf_esd.spice

# netlist one leaf
# xschem can exit 0 without writing a netlist, so the output is checked
$(NETLIST)/leaf/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $<"
	@rm -f $@
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# core with its five leaves, the unit that signoff simulates
$(NETLIST)/lna_core.spice: netlist/lna_core.spice $(CORE_LEAVES:%=$(NETLIST)/leaf/%.spice)
	@echo "write $@"
	@{ echo "* lna_core with its leaves, written by make from netlist/lna_core.spice and xschem/"; \
	   cat $^; } > $@

# output match and pad protection as xschem writes them
$(NETLIST)/output_match.spice $(NETLIST)/rf_esd.spice: $(NETLIST)/%.spice: $(NETLIST)/leaf/%.spice
	@echo "write $@"
	@cp $< $@

# control logic compiled for ngspice's d_cosim (simulation "ivlng")
logic: $(LOGIC)/lna_ctrl.vvp

$(LOGIC)/lna_ctrl.vvp: $(RTL)
	@mkdir -p $(@D)
	@echo "compile $@"
	iverilog -g2012 -Wall -o $@ $(RTL)

# control logic through the stock OpenROAD flow into build/flow, timed at the
# slow and fast corners and simulated on its routed netlist
flow: venv
	flow/run.sh build/flow

# device cells from the kit's PCells, then the core drawn by Magic
# Magic runs in a folder of its own, because it would load a stale .mag
# from the working folder in place of a new cell.
layout: $(LAYOUT)/lna_core.gds

$(LAYOUT)/cells/done: layout/devices.py
	@rm -rf $(@D)
	$(PYTHON_EXE) layout/devices.py $(@D)
	@touch $@

$(LAYOUT)/lna_core.gds: layout/lna_core.tcl layout/bias.tcl layout/steer.tcl layout/control.tcl $(LAYOUT)/cells/done
	@rm -f $(LAYOUT)/*.mag $@
	@echo "draw $@"
	cd $(LAYOUT) && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/lna_core.tcl) \
	  < /dev/null > magic.log 2>&1
	@! grep -iE 'error|wrong # args|invalid command|can.t read' $(LAYOUT)/magic.log || \
	  { echo "Magic failed, see $(LAYOUT)/magic.log"; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@, see $(LAYOUT)/magic.log"; exit 1; }

# output match drawn by Magic in a folder of its own, beside the device cells
layout: $(LAYOUT)/output_match.gds

$(LAYOUT)/output_match.gds: layout/output_match.tcl $(LAYOUT)/cells/done
	@rm -rf $(LAYOUT)/output_match $@
	@mkdir -p $(LAYOUT)/output_match
	@echo "draw $@"
	cd $(LAYOUT)/output_match && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/output_match.tcl) \
	  < /dev/null > magic.log 2>&1
	@! grep -iE 'error|wrong # args|invalid command|can.t read' $(LAYOUT)/output_match/magic.log || \
	  { echo "Magic failed, see $(LAYOUT)/output_match/magic.log"; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@, see $(LAYOUT)/output_match/magic.log"; exit 1; }

# pad protection from the kit's diode cells, drawn by Magic in a folder of its own
layout: $(LAYOUT)/rf_esd.gds

$(LAYOUT)/rf_esd.gds: layout/rf_esd.tcl
	@rm -rf $(LAYOUT)/rf_esd $@
	@mkdir -p $(LAYOUT)/rf_esd
	@echo "draw $@"
	cd $(LAYOUT)/rf_esd && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath layout/rf_esd.tcl) \
	  < /dev/null > magic.log 2>&1
	@! grep -iE 'error|wrong # args|invalid command|can.t read' $(LAYOUT)/rf_esd/magic.log || \
	  { echo "Magic failed, see $(LAYOUT)/rf_esd/magic.log"; exit 1; }
	@test -s $@ || { echo "Magic wrote no $@, see $(LAYOUT)/rf_esd/magic.log"; exit 1; }

# its netlist from the drawing, with the diodes from the kit's LVS deck and the
# wiring capacitance from Magic, which extracts no ESD diode
layout: $(LAYOUT)/rf_esd_extracted.spice

$(LAYOUT)/rf_esd_extracted.spice: layout/rf_esd_netlist.py $(LAYOUT)/rf_esd.gds
	@echo "extract $@"
	python3 layout/rf_esd_netlist.py --gds $(LAYOUT)/rf_esd.gds --work $(LAYOUT)/rf_esd_extraction \
	  --out $@ --python $(PYTHON_EXE) --pdk-root $(PDK_ROOT) --magicrc $(MAGICRC)

# picture of the drawn blocks, committed with its generator
layout-plot: $(LAYOUT)/lna_core.gds $(LAYOUT)/output_match.gds $(LAYOUT)/rf_esd.gds venv
	python3 layout/plot.py $(LAYOUT)/lna_core.gds $(LAYOUT)/output_match.gds $(LAYOUT)/rf_esd.gds doc/layout.png

# Python packages the project imports
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@echo "install Python packages into $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	@touch $@

# measurement code tests, then the whole sign-off of each configuration
test: netlists layout logic test-meas signoff

test-meas: venv
	python3 -m pytest tests

# run every configuration, then fail if any failed
signoff: netlists layout logic venv
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# the amplifier's benches at typical, without mismatch
bench-tt: netlists layout logic venv
	@for bench in $(BENCHES); do \
	  echo "bench $$bench at tt"; \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	signoff sim signoff/lna_core.toml core_dc --corner tt --samples 0
	signoff sim signoff/output_match.toml supply_impedance --corner tt --samples 0
	signoff sim signoff/rf_esd.toml esd_capacitance --corner tt --samples 0

# each block's shortest bench once at each crossing, three runs at a time, outside CI
crossings: netlists layout venv
	@rm -rf $(CROSSING_RUNS)
	@mkdir -p $(CROSSING_RUNS)/logs
	@for corner in $(CROSSINGS); do \
	  for bench in $(CROSSING_BENCHES); do echo "$$bench $$corner"; done; \
	done | xargs -P 3 -L 1 sh -c 'echo "bench $$0 at $$1"; \
	  signoff sim -j 1 crossings/lna.toml $$0 --corner $$1 --out $(CROSSING_RUNS)/$$0_$$1 \
	    > $(CROSSING_RUNS)/logs/$$0_$$1.log 2>&1 || echo "bench $$0 at $$1 failed"'
	python3 crossings/crossings.py $(CROSSING_RUNS) crossings/lna.toml doc/crossings.rst

# S-parameters of the extracted core at every corner, from the sparam bench and from the
# steps bench at each gain code, PARALLEL runs at a time, and a Touchstone file of each
# A run whose rows fail still leaves its sweep, so the bench's status is only printed,
# and lna_meas.touchstone fails on a sweep that is missing or garbled.
touchstone: netlists layout venv
	@rm -rf $(TOUCHSTONE)
	@mkdir -p $(TOUCHSTONE)/logs
	@for corner in $(CORNERS); do for bench in sparam steps; do echo $$bench $$corner; done; done | \
	  xargs -P $(PARALLEL) -L 1 sh -c 'echo "$$0 at $$1"; \
	  signoff sim -j 1 signoff/lna.toml $$0 --corner $$1 --samples 0 --out $(TOUCHSTONE)/runs/$$0_$$1 \
	    > $(TOUCHSTONE)/logs/$$0_$$1.log 2>&1 || echo "$$0 at $$1 exited with $$?, see $(TOUCHSTONE)/logs/$$0_$$1.log"'
	@status=0; \
	for corner in $(CORNERS); do \
	  python3 -m lna_meas.touchstone $(TOUCHSTONE)/runs/sparam_$$corner/spec/sparam/$$corner \
	    $(TOUCHSTONE)/lna_$$corner.s2p --corner $$corner || status=1; \
	  for code in 0 1 2 3; do \
	    python3 -m lna_meas.touchstone $(TOUCHSTONE)/runs/steps_$$corner/spec/steps/$$corner \
	      $(TOUCHSTONE)/lna_$${corner}_code$$code.s2p --corner $$corner \
	      --sweep steps_sweep_code$$code.dat --code $$code || status=1; \
	  done; \
	done; \
	exit $$status

# records too long for CI, written as tables beside their generators in sweeps/
# Each generator runs even when another fails, and the target then fails.
sweeps: netlists layout venv
	@mkdir -p $(SWEEP_RUNS)
	@status=0; \
	python3 sweeps/model_sweep.py --runs $(SWEEP_RUNS) || status=1; \
	python3 sweeps/large_signal.py --parallel $(PARALLEL) || status=1; \
	python3 sweeps/en_threshold.py --parallel $(PARALLEL) || status=1; \
	python3 sweeps/noise_contributors.py --parallel $(PARALLEL) || status=1; \
	exit $$status

# the datasheet's plots, from the Touchstone files and the sweeps' tables
plots: touchstone venv
	python3 doc/plots.py

clean:
	rm -rf build
