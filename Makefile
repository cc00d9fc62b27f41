PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

.PHONY: all sequencer tables test check main clean

all: sequencer tables

# SEQUENCER
sequencer: build/sequencer.spice

# Point the Yosys command history into build, because Yosys writes it even in batch mode.
build/sequencer.spice: rtl/sequencer.sv flow/sequencer/synth.tcl flow/sequencer/netlist.tcl flow/sequencer/subckt.py
	mkdir -p build/sequencer
	rm -f build/sequencer/sequencer.v build/sequencer/sequencer.cdl $@
	XDG_STATE_HOME=$(CURDIR)/build/sequencer yosys -q -l build/sequencer/yosys.log -c flow/sequencer/synth.tcl
	openroad -no_init -no_splash -exit -log build/sequencer/openroad.log flow/sequencer/netlist.tcl
	$(PYTHON) flow/sequencer/subckt.py build/sequencer/sequencer.cdl $@

# SIZING TABLES
tables:
	$(PYTHON) -m watlift.tables

# MAIN JOB
# Typical function and edges benches, with a plot of the first input pulse.
main: sequencer
	$(SIGNOFF) sim signoff/watlift.toml function edges --corner tt --samples 0 --out build/main
	$(PYTHON) -m watlift.plot build/main/spec/edges/tt/edges.raw build/main/edges_tt.png

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# The committed sizing tables must equal the ones just swept.
check: test all
	git diff --exit-code -- doc/sizing_tables.rst
	$(SIGNOFF) run signoff/watlift.toml

clean:
	rm -rf build
