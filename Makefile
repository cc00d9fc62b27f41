PYTHON ?= python3
SIGNOFF ?= signoff
export TMPDIR := /tmp

.PHONY: all sequencer tables layout layout-png crossings crossings5 stack5-block cload-sweep flop-study bounce-sweep logic flow-check datasheet datasheet5 test check main clean

all: sequencer tables layout

# SEQUENCER
FLOW_WORK := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/sky130hd/sequencer/base
FLOW_SOURCES := rtl/sequencer.sv $(wildcard flow/sequencer/*.mk flow/sequencer/*.sdc) flow/sequencer/floorplan.tcl flow/sequencer/padding.tcl flow/sequencer/post_cts.tcl

sequencer: build/sequencer.spice

# The stock flow only follows its own steps' files, so a changed source starts it afresh.
# Yosys writes its command history even in batch mode, so point that into the build.
$(FLOW_RESULTS)/6_final.odb: $(FLOW_SOURCES)
	rm -rf $(FLOW_WORK)
	mkdir -p $(FLOW_WORK)
	XDG_STATE_HOME=$(CURDIR)/$(FLOW_WORK) $(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=flow/sequencer/config.mk WORK_HOME=$(FLOW_WORK) NUM_CORES=2 finish > $(FLOW_WORK)/flow.log 2>&1 || { tail -30 $(FLOW_WORK)/flow.log; exit 1; }
	test -s $@

build/sequencer.spice: $(FLOW_RESULTS)/6_final.odb flow/sequencer/netlist.tcl flow/sequencer/subckt.py
	mkdir -p build/sequencer
	rm -f build/sequencer/sequencer.cdl
	FLOW_RESULTS=$(FLOW_RESULTS) openroad -no_init -no_splash -exit -threads 1 -log build/sequencer/openroad.log flow/sequencer/netlist.tcl
	$(PYTHON) flow/sequencer/subckt.py build/sequencer/sequencer.cdl $@

# CORE LAYOUT
layout: build/layout/watlift_core.gds build/layout/watlift5_core.gds

build/layout/watlift_core.gds: layout/watlift_core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/watlift_core.tcl < /dev/null > magic.log 2>&1 || { tail -30 magic.log; exit 1; }
	test -s $@

# The 5 x VDD entry sources the 4 x VDD script with its own MIM side and port names.
build/layout/watlift5_core.gds: layout/watlift5_core.tcl layout/watlift_core.tcl
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/watlift5_core.tcl < /dev/null > magic5.log 2>&1 || { tail -30 magic5.log; exit 1; }
	test -s $@

# KLayout's own Python renders the plot with the kit's layer colours.
layout-png: build/layout/watlift_core.gds build/layout/watlift5_core.gds
	$(PYTHON_EXE) layout/plot.py build/layout/watlift_core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/plot.py build/layout/watlift5_core.gds doc/core5_layout.png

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
# The crossings are corners of benches/crossings.toml. The note is written from signoff's
# output even when a row misses, and make then returns signoff's exit status.
CROSSINGS := sf_cold,sf_hot,fs_cold,fs_hot,ff_low_hot,ss_high_cold,ss_cold_passives_high,ss_hot_passives_low,ff_cold_passives_low,ff_hot_passives_high
CROSSINGS_JOBS ?= 6
# Each mode has its own corners file, run folder and note (crossings5 for the 5 x VDD mode).
CROSSINGS_SIM = $(SIGNOFF) sim $(1) function edges ramp_1us disturb coupling --corner $(CROSSINGS) --samples 0 -j $(CROSSINGS_JOBS) --out $(2)

# Arguments: corners file, run folder, note, mode.
define crossings_recipe
	status=0; \
	$(call CROSSINGS_SIM,$(1),$(2)) > $(2).log || status=$$?; \
	cat $(2).log; \
	$(PYTHON) -m watlift.crossing_note $(1) $(2) $(2).log $(3) \
		--command "$(call CROSSINGS_SIM,$(1),$(2))" --status $$status --mode $(4) && exit $$status
endef

crossings: sequencer layout
	$(call crossings_recipe,benches/crossings.toml,build/crossings,doc/crossings.rst,4)

crossings5: sequencer layout
	$(call crossings_recipe,benches/crossings5.toml,build/crossings5,doc/crossings5.rst,5)

# The 5 x VDD stack bias block run at ss_cold, at ss with VDD 1.98 V and -40 C and at ff_hot
# with the passives high, with 0 and 100 pF on out. Writes doc/stack5_block.rst, every device's
# worst pair included, and then returns signoff's exit status.
STACK5_CORNERS := ss_cold,ss_high_cold,ff_hot_passives_high
STACK5_BLOCK_SIM := $(SIGNOFF) sim benches/crossings5.toml stack stack_cload --corner $(STACK5_CORNERS) --samples 0 -j 3 --out build/stack5_block

stack5-block:
	status=0; \
	$(STACK5_BLOCK_SIM) > build/stack5_block.log || status=$$?; \
	cat build/stack5_block.log; \
	$(PYTHON) -m watlift.block_note build/stack5_block doc/stack5_block.rst --corners $(STACK5_CORNERS) \
		--command "$(STACK5_BLOCK_SIM)" --status $$status && exit $$status

# The stack bench with a capacitor on out, from 0 to 1 nF at tt, ss_cold and ff_cold. Writes
# doc/cload_sweep.rst, doc/datasheet_cload.png and build/cload_sweep/cload_sweep.csv, failed runs
# included, and then fails if a run failed or a device is over the peak limit.
cload-sweep:
	$(PYTHON) -m watlift.cload_sweep

flop-study:
	$(PYTHON) -m watlift.flops

# MODEL
# The model bench at every corner, its bounce grid, and one transistor point at tt. Writes
# doc/bounce_sweep.rst and build/bounce_sweep/bounce_sweep.csv, failures included.
bounce-sweep: sequencer layout
	$(PYTHON) -m watlift.model.sweep

# SEQUENCER LOGIC
# The RTL and the routed netlist of the last flow run. The routed netlist is not a prerequisite,
# so that a changed RTL is simulated without rerunning the flow.
LOGIC_DESIGN ?= rtl/sequencer.sv $(FLOW_RESULTS)/6_final.v

logic:
	$(PYTHON) -m watlift.logic $(LOGIC_DESIGN)

# SEQUENCER FLOW
# Times the routed database of the build, which it never rebuilds.
flow-check:
	@$(PYTHON) flow/sequencer/check.py $(FLOW_SOURCES)

# DATASHEET
# Results table and plots from a finished sign-off run and the model's bounce sweep.
SIGNOFF_RUN ?= build/signoff/watlift
BOUNCE_SWEEP ?= build/bounce_sweep/bounce_sweep.csv
datasheet:
	$(PYTHON) -m watlift.datasheet $(SIGNOFF_RUN) $(BOUNCE_SWEEP) doc

# The 5 x VDD mode's results table and switch plot, from its own sign-off run.
SIGNOFF_RUN5 ?= build/signoff/watlift5
datasheet5:
	$(PYTHON) -m watlift.datasheet --mode5 $(SIGNOFF_RUN5) doc

# TESTS AND SIGN-OFF
test:
	$(PYTHON) -m pytest -q tests

# The committed sizing tables must equal the ones just swept.
check: test all
	git diff --exit-code -- doc/sizing_tables.rst
	$(SIGNOFF) run signoff/watlift_core.toml
	$(SIGNOFF) run signoff/watlift.toml
	$(SIGNOFF) run signoff/watlift5_core.toml
	$(SIGNOFF) run signoff/watlift5.toml

clean:
	rm -rf build
