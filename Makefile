PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CTRL_PORTS := clk=CLK,rst_n=RST_N,chop_en=CHOP_EN,q=Q,cmp_clk=CMP_CLK,chop=CHOP,int_rst=INT_RST,bs=BS

BENCH ?= density
CORNER ?= tt

.PHONY: all build layout signoff sim crossings untrimmed ripple range model-checks tight logic-views datasheet test deps clean

all: signoff

# every analog block with a layout script under layout/ (devices.tcl holds their shared procedures)
DRAWN := $(sort $(patsubst layout/%.tcl,%,$(filter-out layout/devices.tcl,$(wildcard layout/*.tcl))))

build: build/ctrl/pbx_ctrl.spice build/ctrl/pbx_ctrl_xspice.spice $(DRAWN:%=build/merged/%.spice)

layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/devices.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< < /dev/null > build/layout/$*.log 2>&1
	test -s $@

# Magic writes one device a finger, and the macro benches simulate each block with its fingers merged
build/merged/%.spice: build/layout/%.gds panbrix/merge.py signoff/%.toml
	mkdir -p build/merged
	signoff extract signoff/$*.toml $* > build/merged/$*.extract.log
	$(PYTHON) -m panbrix.merge build/extracted/$*.spice $@

build/ctrl/pbx_ctrl.v: rtl/pbx_ctrl.sv scripts/ctrl_synth.tcl
	mkdir -p build/ctrl
	HD_LIB=$(HD_LIB) TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl

build/ctrl/pbx_ctrl.spice: build/ctrl/pbx_ctrl.v $(HD)/spice/sky130_fd_sc_hd.spice panbrix/netlist.py Makefile
	$(PYTHON) -m panbrix.netlist $< $(HD)/spice/sky130_fd_sc_hd.spice $(CTRL_PORTS) $@

# the same logic as XSPICE primitives with Liberty's delays, and pbx_top with it, for the density bench
build/ctrl/pbx_ctrl_xspice.spice: build/ctrl/pbx_ctrl.v $(HD_LIB) cells/pbx_top.spice panbrix/netlist.py panbrix/liberty.py Makefile
	$(PYTHON) -m panbrix.netlist --xspice $< $(HD_LIB) $(CTRL_PORTS) cells/pbx_top.spice $@

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# one bench at one corner while designing, e.g. make sim BENCH=noise CORNER=ss_cold
sim: build
	signoff sim signoff/panbrix.toml $(BENCH) --corner $(CORNER)

# recorded runs outside CI
crossings: build
	signoff run runs/crossings.toml

untrimmed: build
	signoff run runs/untrimmed.toml

model-checks: build
	signoff run runs/model_checks.toml

# The model's sweeps run one corner at a time, and the tables and the curve are written from the
# four logs, e.g. make ripple SWEEP_RUN="run of commit 1234abc"
SWEEP_CORNERS := tt ss_cold ss_hot ff_hot
SWEEP_RUN ?= run of commit $(shell git rev-parse --short HEAD)

define sweep
	mkdir -p build/sweeps/$(1)
	for corner in $(SWEEP_CORNERS); do \
		signoff sim runs/model_sweeps.toml $(1) --corner $$corner --samples 0; \
		cp build/signoff/model_sweeps.sim.$(1)/spec/$(1)/$$corner/command.log build/sweeps/$(1)/$$corner.log || exit 1; \
	done
	$(PYTHON) -m panbrix.$(1) table build/sweeps/$(1) "$(SWEEP_RUN)" > build/sweeps/$(1).md
	mv build/sweeps/$(1).md doc/$(1).md
endef

ripple: build
	$(call sweep,ripple)

range: build
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(call sweep,input_range)
	$(PYTHON) scripts/range_plot.py build/sweeps/input_range "$(SWEEP_RUN)" doc/datasheet_range.png

# the density bench against its own tight run (reltol 1e-4, trtol 7, 100 ns steps, no bypass),
# 18 macro runs on JOBS cores
JOBS ?= 3
tight: build
	-signoff run -j $(JOBS) runs/tight.toml
	$(PYTHON) -m panbrix.density compare build/signoff/tight/spec/density tight

# the density bench's two views of the logic at tt, XSPICE against transistors
logic-views: build
	-signoff run -j $(JOBS) runs/logic_views.toml
	$(PYTHON) -m panbrix.density compare build/signoff/logic_views/spec/density transistor_logic

# datasheet tables and curves from a finished sign-off run, e.g.
# make datasheet RUN="CI run of commit 1234abc" SPEC=/path/to/clone/build/signoff/panbrix/spec
SPEC ?= build/signoff/panbrix/spec
datasheet:
	$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) -m panbrix.datasheet $(SPEC) "$(RUN)" > build/datasheet_results.rst
	mv build/datasheet_results.rst doc/datasheet_results.rst
	$(PYTHON) scripts/datasheet_plots.py $(SPEC) doc

deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
