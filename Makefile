# xschem, Magic and the flow read the kit's location from the environment
export PDK_ROOT ?= /opt/pdk
export PDK ?= sky130A
export FLOW_HOME ?= /opt/orfs/flow
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
PYTHON ?= python3
SHELL := bash
.SHELLFLAGS := -o pipefail -ec
CONFIG := signoff/choral.toml

CELLS := pixel pixel_tile phase_driver column_bias column_load sample_hold buffer
NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all kit setup netlist layout extract layout-plot test signoff frame datasheet trim tolerance crossings coefficients clean

all: netlist

# SET-UP
# the kit and the flow as this Makefile finds them
kit:
	@test -d "$(PDK_ROOT)/$(PDK)" || { echo "no $(PDK) under $(PDK_ROOT)"; exit 1; }
	@test -f "$(FLOW_HOME)/Makefile" || { echo "no OpenROAD-flow-scripts at $(FLOW_HOME)"; exit 1; }
	@echo "PDK_ROOT=$(PDK_ROOT) PDK=$(PDK) FLOW_HOME=$(FLOW_HOME)"

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir numpy scipy pytest matplotlib
	mkdir -p $(HOME)/.xschem

# NETLISTS
netlist: $(NETLISTS)

build/netlist/%.spice: xschem/%.sch xschem/%.sym | build/netlist
	@mkdir -p $(HOME)/.xschem
	XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "no subcircuit $* in $@"; cat build/netlist/$*.log; rm -f $@; exit 1; }

# the tile's netlist carries the pixel's subcircuit
build/netlist/pixel_tile.spice: xschem/pixel.sch xschem/pixel.sym

build/netlist:
	mkdir -p $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc

layout: build/layout/pixel_tile.gds

build/layout/pixel_tile.gds: layout/pixel_tile.tcl
	mkdir -p build/layout
	rm -f build/layout/*.mag build/layout/*.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pixel_tile.tcl </dev/null >build/layout/magic.log 2>&1
	@if grep -q 'Error parsing' build/layout/magic.log || [ ! -f $@ ]; then cat build/layout/magic.log; rm -f $@; exit 1; fi

extract: layout netlist
	signoff extract signoff/tile.toml pixel_tile

layout-plot: layout
	$(PYTHON) -m choral.layout_plot build/layout/pixel_tile_flat.mag --out doc/plots/pixel_tile.png

# CHECKS
# The tile's sign-off (about 6 minutes, three runs of 0.6 GB) runs beside the column's, whose
# full-column runs start later; its log is printed when both have ended.
test: setup netlist layout
	$(PYTHON) -m pytest -q tests
	status=0; \
	signoff run signoff/tile.toml >build/signoff_tile.log 2>&1 & tile=$$!; \
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log || status=1; \
	wait $$tile || status=1; \
	cat build/signoff_tile.log; \
	exit $$status

signoff: setup netlist layout
	signoff run signoff/tile.toml 2>&1 | tee build/signoff_tile.log
	signoff run $(CONFIG) 2>&1 | tee build/signoff.log

# MAIN JOB
# Tables and the plot go to build/frame; make datasheet is what refreshes doc/.
frame: setup netlist layout
	$(PYTHON) -m choral.column_frame --config $(CONFIG) --plot build/frame/frame.png

# DATASHEET PLOTS
# Drawn from the last `signoff run` of choral.toml (build/signoff/choral), the frame bench's
# last run at tt and the committed crossing record.
datasheet: setup layout
	$(PYTHON) -m choral.column_frame --reuse --plot doc/plots/frame.png
	$(PYTHON) -m choral.datasheet
	$(PYTHON) -m choral.model records --parameters doc/records/model_parameters.json
	$(PYTHON) -m choral.layout_plot build/layout/pixel_tile_flat.mag --out doc/plots/pixel_tile.png

# RECORDS OUTSIDE CI
trim: setup netlist extract
	$(PYTHON) -m choral.trim record --corners tt ss ff --out spice/trim_codes.spice

tolerance: setup netlist layout
	$(PYTHON) -m choral.tolerance --workers 6 --out doc/tolerance.rst

crossings: setup netlist layout
	$(PYTHON) -m choral.crossings --workers 6 --out doc/crossings.rst

coefficients: setup netlist extract
	$(PYTHON) -m choral.coefficients --corner tt --workers 3 --out doc/records/coefficients.csv

# the parameter file is collected from the model bench at tt, ss and ff (python3 -m choral.model collect)
records: setup
	$(PYTHON) -m choral.model records --parameters doc/records/model_parameters.json

clean:
	rm -rf build spec
