# ----------------------------------------------------------------------------
# Makefile   Builds, benches and tests of the Piatik macro
# ----------------------------------------------------------------------------

BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all tables packetizer logic test typical signoff clean

all: $(VENV)/ready packetizer

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest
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

$(BUILD)/packetizer/packetizer.spice: rtl/packetizer.sv rtl/packetizer.ys piatik/netlist.py $(VENV)/ready
	mkdir -p $(BUILD)/packetizer
	TMPDIR=/tmp yosys -q -s rtl/packetizer.ys
	$(PYTHON) -m piatik.netlist $(BUILD)/packetizer/packetizer.json $@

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

clean:
	rm -rf $(BUILD)
