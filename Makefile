# Mastip build, tests and benches

PDK_ROOT ?= /opt/pdk
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := bias pfd_cp damp cancel lf vco div2 mmd
NETLISTS := $(CELLS:%=build/xschem/%.spice)
COSIM := build/cosim/mastip_mash_cosim.so

.PHONY: all netlist cosim layout layout-plot extract test loop loop-cancel tuning crossings logic reset flow logic-layout hops area programming signoff clean

all: $(VENV)/.installed netlist cosim layout extract

# Install the Python packages in a virtual environment
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	@touch $@

# Netlist the leaf cells
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' \
	  --rcfile $(XSCHEMRC) -o build/xschem -N $*.spice $< > build/xschem/$*.log 2>&1
	@python3 -m mastip.netcheck $@

# Build the modulator for ngspice d_cosim
cosim: $(COSIM)

$(COSIM): rtl/mastip_mash.sv rtl/mastip_mash_cosim.sv
	@mkdir -p build/cosim
	rm -rf build/cosim/mastip_mash_cosim_obj_dir $@
	cp rtl/mastip_mash_cosim.sv build/cosim/mastip_mash_cosim.v
	cd build/cosim && ngspice vlnggen -- --top-module mastip_mash_cosim -Wall \
	  ../../rtl/mastip_mash.sv mastip_mash_cosim.v > vlnggen.log 2>&1
	@test -f $@ || { echo "vlnggen built no $@; see build/cosim/vlnggen.log"; exit 1; }

# Draw the detector and pump layout into build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/pfd_cp.gds

build/layout/pfd_cp.gds: layout/pfd_cp.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/pfd_cp.tcl > build/layout/magic.log 2>&1
	@grep '^pfd_cp:' build/layout/magic.log
	@test -f $@ || { echo "magic wrote no $@; see build/layout/magic.log"; exit 1; }

# Extract the drawn pfd_cp for local bench runs, as sign-off does
extract: build/extracted/pfd_cp.spice

build/extracted/pfd_cp.spice: build/layout/pfd_cp.gds build/xschem/pfd_cp.spice
	signoff extract signoff/pfd_cp.toml pfd_cp > build/layout/extract.log 2>&1 || { cat build/layout/extract.log; exit 1; }

# Plot the detector and pump layout
PYTHON_EXE ?= python3
layout-plot: build/layout/pfd_cp.gds
	$(PYTHON_EXE) layout/plot_layout.py --gds $< --out doc/plots/pfd_cp_layout.png

# Run the unit tests
test: all
	$(PYTHON) -m pytest -q tests

# Run the closed loop at typical, integer and fractional, with plots
loop: all
	$(PYTHON) bench/loop.py integer --out build/loop/integer --plot doc/plots/lock_integer.png
	$(PYTHON) bench/loop.py fractional --out build/loop/fractional --plot doc/plots/lock_fractional.png

# Run the in-loop cancellation bench at the three corners, one after the other
loop-cancel: all
	for corner in tt_27C_1v80 ss_125C_1v71 ff_m40C_1v89; do \
	  $(PYTHON) bench/loop_cancel.py --corner $$corner --out build/loop_cancel/$$corner || exit 1; done

# Run the tuning bench at typical, with its plot
tuning: all
	$(PYTHON) bench/tuning.py --out build/tuning --plot doc/plots/tuning.png

# Run the block benches at the crossing corners, three runs at once
crossings: all
	$(PYTHON) bench/crossings.py --workers 3

# Run the logic bench and the reset test in Icarus
logic:
	$(PYTHON) bench/logic.py

reset:
	$(PYTHON) bench/reset.py

# Sum the device areas of the schematic cells
area: $(VENV)/.installed netlist
	$(PYTHON) -m mastip.area $(NETLISTS)

# Print the register settings and expected bands of the scaling points
programming: $(VENV)/.installed
	$(PYTHON) bench/programming.py

# Characterise every hop between the scaling points at the three corners, two corners at a time
hops: all
	$(PYTHON) bench/hops.py all --jobs 2

# Run the control logic through the stock flow, timed at slow and fast, with its power in lock
flow: $(VENV)/.installed
	TMPDIR=/tmp $(PYTHON) bench/flow.py --out build/flow

# Route the control logic into build/flow/orfs, which the flow bench then takes as it is
logic-layout: $(VENV)/.installed
	TMPDIR=/tmp $(PYTHON) bench/flow.py --out build/flow --flow-only

# Run sign-off on every configuration
signoff: all
	@for config in $$(ls signoff/*.toml | grep -v '\.limits\.toml$$'); do \
	  echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "--- signoff/pending"; cat signoff/pending

clean:
	rm -rf build
