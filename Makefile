PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
SHELL := bash
.SHELLFLAGS := -o pipefail -ec
CONFIG := signoff/choral.toml

CELLS := pixel phase_driver column_bias column_load sample_hold buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all setup netlist test signoff frame trim tolerance crossings clean

all: netlist

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest matplotlib
	mkdir -p $(HOME)/.xschem

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym | build/netlist
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlist/$*.log; rm -f $@; exit 1; }

build/netlist:
	mkdir -p $@

# CHECKS
test: setup netlist
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log

signoff: setup netlist
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log

# MAIN JOB
frame: setup netlist
	$(PYTHON) -m choral.column_frame --config $(CONFIG)

# RECORDS OUTSIDE CI
trim: setup netlist
	$(PYTHON) -m choral.trim record --corners tt ss ff --out spice/trim_codes.spice

tolerance: setup netlist
	$(PYTHON) -m choral.tolerance --out doc/tolerance.rst

crossings: setup netlist
	$(PYTHON) -m choral.crossings --out doc/crossings.rst

clean:
	rm -rf build spec
