# ----------------------------------------------------------------------------
# Makefile   Builds, benches and tests of the Piatik macro
# ----------------------------------------------------------------------------

BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all tables packetizer layout layout-plot logic test typical signoff crossings crossings-decode clean

all: $(VENV)/ready packetizer layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest gdstk
	touch $@

# ----------------------------------------------------------------------------
# Sizing tables from ngspice
# ----------------------------------------------------------------------------

tables: $(VENV)/ready
	$(PYTHON) -m piatik.gmid --out $(BUILD)/tables
	$(PYTHON) -m piatik.delay --out $(BUILD)/tables

# ----------------------------------------------------------------------------
# Packetizer mapped to sky130_fd_sc_hd
# ----------------------------------------------------------------------------

packetizer: $(BUILD)/packetizer/packetizer.spice

$(BUILD)/packetizer/packetizer.spice: rtl/packetizer.sv rtl/packetizer.tcl piatik/netlist.py $(VENV)/ready
	mkdir -p $(BUILD)/packetizer
	TMPDIR=/tmp yosys -q -c rtl/packetizer.tcl
	$(PYTHON) -m piatik.netlist $(BUILD)/packetizer/packetizer.json $@

# ----------------------------------------------------------------------------
# Converter core layout, sizes read from circuits/
# ----------------------------------------------------------------------------

layout: $(VENV)/ready
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/core.py $(BUILD)/layout/core.gds

# the committed picture doc/core_layout.png, drawn by KLayout's Python module
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/core.gds doc/core_layout.png

# ----------------------------------------------------------------------------
# Packetizer bench in Icarus, on the RTL and on the mapped cells
# ----------------------------------------------------------------------------

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

logic: $(BUILD)/packetizer/packetizer.spice
	iverilog -g2012 -o $(BUILD)/packetizer/tb_rtl tb/packetizer_tb.sv rtl/packetizer.sv
	vvp -n $(BUILD)/packetizer/tb_rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(BUILD)/packetizer/tb_gate tb/packetizer_tb.sv \
	    $(BUILD)/packetizer/packetizer.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(BUILD)/packetizer/tb_gate

# ----------------------------------------------------------------------------
# Tests and runs
# ----------------------------------------------------------------------------

test: $(VENV)/ready
	$(PYTHON) -m pytest -q tests

typical: all
	signoff sim signoff/piatik.toml convert --corner tt --samples 0

signoff: all
	signoff run signoff/piatik.toml

# Block benches at the crossings of process, temperature, supply and passives
crossings: all
	signoff run signoff/crossings.toml -j 3

# Envelope decoding at ff with 1.62 V and ss with 1.98 V, too long for CI
crossings-decode: all
	signoff sim signoff/piatik.toml packets --corner ff --at vdd=1.62 -j 2 --out $(BUILD)/signoff/decode_ff
	signoff sim signoff/piatik.toml packets --corner ss --at vdd=1.98 -j 2 --out $(BUILD)/signoff/decode_ss

clean:
	rm -rf $(BUILD)
