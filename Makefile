# LNA build, benches and sign-off

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(abspath build/xschem-home)
LEAVES := cascode bias_mirror cascode_bias output_match
CORE_LEAVES := cascode bias_mirror cascode_bias
NETLIST := build/netlist
BENCHES := sparam noise iip3 dc function
VENV := build/venv
# the benches' measurement scripts run on the project's own Python packages
export PATH := $(abspath $(VENV))/bin:$(PATH)
CONFIGS := signoff/lna.toml signoff/lna_core.toml

.PHONY: all netlists venv test test-meas signoff bench-tt clean

all: netlists

netlists: $(NETLIST)/lna_core.spice $(NETLIST)/output_match.spice

# netlist one leaf
# xschem can exit 0 without writing a netlist, so the output is checked
$(NETLIST)/leaf/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	@echo "netlist $<"
	@rm -f $@
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $< > $(@D)/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; exit 1; }

# core with its three leaves, the unit that signoff simulates
$(NETLIST)/lna_core.spice: netlist/lna_core.spice $(CORE_LEAVES:%=$(NETLIST)/leaf/%.spice)
	@echo "write $@"
	@{ echo "* lna_core with its leaves, written by make from netlist/lna_core.spice and xschem/"; \
	   cat $^; } > $@

# output match with the coil model that its load uses
$(NETLIST)/output_match.spice: models/coil.spice $(NETLIST)/leaf/output_match.spice
	@echo "write $@"
	@{ echo "* output_match with the coil model, written by make from models/coil.spice and xschem/"; \
	   cat $^; } > $@

# Python packages the project imports
venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	@echo "install Python packages into $(VENV)"
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --upgrade pip
	$(VENV)/bin/python -m pip install -q -r requirements.txt
	@touch $@

# measurement code tests, then the whole sign-off of each configuration
test: netlists test-meas signoff

test-meas: venv
	python3 -m pytest tests

# run every configuration, then fail if any failed
signoff: netlists venv
	@status=0; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; \
	exit $$status

# the amplifier's benches at typical, without mismatch
bench-tt: netlists venv
	@for bench in $(BENCHES); do \
	  echo "bench $$bench at tt"; \
	  signoff sim signoff/lna.toml $$bench --corner tt --samples 0 || exit 1; \
	done
	signoff sim signoff/lna_core.toml core_dc --corner tt --samples 0

clean:
	rm -rf build
