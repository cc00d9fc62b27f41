PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

.PHONY: all sequencer tables layout layout-png crossings flop-study test check main clean

all: sequencer tables layout

# SEQUENCER
sequencer: build/sequencer.spice

# Point the Yosys command history into build, because Yosys writes it even in batch mode.
build/sequencer.spice: rtl/sequencer.sv flow/sequencer/synth.tcl flow/sequencer/netlist.tcl flow/sequencer/subckt.py
	mkdir -p build/sequencer
	rm -f build/sequencer/sequencer.v build/sequencer/sequencer.cdl $@
	XDG_STATE_HOME=$(CURDIR)/build/sequencer yosys -q -l build/sequencer/yosys.log -c flow/sequencer/synth.tcl
	openroad -no_init -no_splash -exit -log build/sequencer/openroad.log flow/sequencer/netlist.tcl
	$(PYTHON) flow/sequencer/subckt.py build/sequencer/sequencer.cdl $@

# CORE LAYOUT
layout: build/layout/watlift_core.gds

build/layout/watlift_core.gds: layout/watlift_core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/watlift_core.tcl < /dev/null > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	test -s $@

# KLayout's own Python renders the plot with the kit's layer colours.
layout-png: build/layout/watlift_core.gds
	$(PYTHON_EXE) layout/plot.py $< doc/core_layout.png

# SIZING TABLES
tables:
	$(PYTHON) -m watlift.tables

# MAIN JOB
# Typical function and edges benches, with a plot of the first input pulse.
# The plot is made even when a row misses, and the sim's exit status is kept.
main: sequencer layout
	status=0; \
	$(SIGNOFF) sim signoff/watlift.toml function edges --corner tt --samples 0 --out build/main || status=$$?; \
	$(PYTHON) -m watlift.plot build/main/spec/edges/tt/edges.raw build/main/edges_tt.png && exit $$status

# STUDIES
# Runs outside CI, each writing its note under doc/.
crossings: sequencer layout
	$(PYTHON) -m watlift.crossings

flop-study:
	$(PYTHON) -m watlift.flops

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# The committed sizing tables must equal the ones just swept.
check: test all
	git diff --exit-code -- doc/sizing_tables.rst
	$(SIGNOFF) run signoff/watlift_core.toml
	$(SIGNOFF) run signoff/watlift.toml

clean:
	rm -rf build
