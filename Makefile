PDK_ROOT ?= /opt/pdk
HD := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_LIB := $(HD)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

CTRL_PORTS := clk=CLK,rst_n=RST_N,chop_en=CHOP_EN,q=Q,cmp_clk=CMP_CLK,chop=CHOP,int_rst=INT_RST,bs=BS

.PHONY: all build signoff test deps clean

all: signoff

build: build/ctrl/pbx_ctrl.spice

build/ctrl/pbx_ctrl.v: rtl/pbx_ctrl.sv scripts/ctrl_synth.tcl
	mkdir -p build/ctrl
	HD_LIB=$(HD_LIB) TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c scripts/ctrl_synth.tcl

build/ctrl/pbx_ctrl.spice: build/ctrl/pbx_ctrl.v $(HD)/spice/sky130_fd_sc_hd.spice panbrix/netlist.py Makefile
	$(PYTHON) -m panbrix.netlist $< $(HD)/spice/sky130_fd_sc_hd.spice $(CTRL_PORTS) $@

signoff: build
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

deps:
	$(PYTHON) -c "import numpy, pytest" 2>/dev/null || $(PYTHON) -m pip install --quiet numpy pytest

test: deps
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
