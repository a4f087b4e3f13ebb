# ----------------------------------------------------------------------------
# Makefile   Builds, benches and tests of the Piatik macro
# ----------------------------------------------------------------------------

BUILD  := build
VENV   := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: all tables packetizer layout layout-plot logic flow model-linearity characteristics plots test typical signoff crossings crossings-decode convergence clean

all: $(VENV)/ready packetizer layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------

$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --disable-pip-version-check numpy pytest gdstk matplotlib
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

packetizer: $(BUILD)/packetizer/packetizer.spice $(BUILD)/packetizer/packetizer_events.spice

$(BUILD)/packetizer/packetizer.spice: rtl/packetizer.sv rtl/packetizer.tcl piatik/netlist.py $(VENV)/ready
	mkdir -p $(BUILD)/packetizer
	TMPDIR=/tmp yosys -q -c rtl/packetizer.tcl
	$(PYTHON) -m piatik.netlist $(BUILD)/packetizer/packetizer.json $@

# the same cells as XSPICE digital primitives, for the frames bench
$(BUILD)/packetizer/packetizer_events.spice: $(BUILD)/packetizer/packetizer.spice piatik/events.py
	$(PYTHON) -m piatik.events $(BUILD)/packetizer/packetizer.json $@

# ----------------------------------------------------------------------------
# Drawn blocks, sizes read from circuits/
# ----------------------------------------------------------------------------

# The benches simulate Magic's extraction less the MIM plate coupling that it
# counts beside the kit's own model (piatik/extraction.py). A layout that does
# not match its schematic leaves no netlist, so that signoff's LVS reports it.
layout: $(VENV)/ready
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/core.py $(BUILD)/layout/core.gds
	$(PYTHON) layout/modulator.py $(BUILD)/layout/modulator.gds
	$(PYTHON) layout/ring.py $(BUILD)/layout/ring.gds
	$(PYTHON) layout/core.py $(BUILD)/layout/bias.gds bias
	rm -f $(BUILD)/extracted/core.spice $(BUILD)/layout/core.spice
	signoff extract -D core_netlist= signoff/core.toml core || true
	if [ -f $(BUILD)/extracted/core.spice ]; then \
	    $(PYTHON) -m piatik.extraction $(BUILD)/extracted/core.spice $(BUILD)/layout/core.spice; fi

# the committed pictures in doc/, drawn by KLayout's Python module
layout-plot: layout
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/core.gds doc/core_layout.png
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/modulator.gds doc/modulator_layout.png 1200x360
	$(PYTHON_EXE) layout/plot.py $(BUILD)/layout/ring.gds doc/ring_layout.png 1400x400

# ----------------------------------------------------------------------------
# Packetizer bench in Icarus, on the RTL and on the mapped cells
# ----------------------------------------------------------------------------

KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

# A sign-off bench writes only in its own run folder.
LOGIC_DIR ?= $(or $(SIGNOFF_DIR),$(BUILD)/packetizer)
MODEL_SV  := model/piatik_model.sv model/converter.sv model/ring.sv

logic: $(BUILD)/packetizer/packetizer.spice
	mkdir -p $(LOGIC_DIR)
	rm -f $(LOGIC_DIR)/tb_rtl.log $(LOGIC_DIR)/tb_gate.log
	iverilog -g2012 -o $(LOGIC_DIR)/tb_rtl tb/packetizer_tb.sv $(MODEL_SV) rtl/packetizer.sv
	vvp -n -l $(LOGIC_DIR)/tb_rtl.log $(LOGIC_DIR)/tb_rtl +netlist=rtl
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -o $(LOGIC_DIR)/tb_gate tb/packetizer_tb.sv $(MODEL_SV) \
	    $(BUILD)/packetizer/packetizer.v $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n -l $(LOGIC_DIR)/tb_gate.log $(LOGIC_DIR)/tb_gate +netlist=mapped
# figures of the bench, summed over both runs. A run that printed no counts fails.
	awk '/ run: [0-9]+ failed checks, [0-9]+ unknown outputs$$/ { runs++; failures += $$3; unknown += $$6 } \
	    END { if (runs != 2) { print "error: " runs + 0 " of 2 logic runs printed their counts"; exit 1 } \
	          print "failures = " failures; print "unknown_outputs = " unknown }' \
	    $(LOGIC_DIR)/tb_rtl.log $(LOGIC_DIR)/tb_gate.log

# ----------------------------------------------------------------------------
# Packetizer through the stock OpenROAD flow, slow and fast corners
# ----------------------------------------------------------------------------

flow:
	flow/run.sh

# ----------------------------------------------------------------------------
# Datasheet curves and the model's dense linearity sweep, from a run's records
# ----------------------------------------------------------------------------

SPEC ?= $(BUILD)/signoff/piatik/spec
RUN  ?= signoff run signoff/piatik.toml at commit $(shell git rev-parse --short HEAD)

plots: $(VENV)/ready
	$(PYTHON) -m piatik.plots $(SPEC) --out doc

model-linearity: $(VENV)/ready
	$(PYTHON) -m piatik.model sweep $(SPEC) doc/model_linearity "$(RUN)"

# the characteristics table of the datasheet
characteristics:
	python3 -m piatik.characteristics signoff/piatik.toml $(SPEC) --into doc/datasheet.md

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

# Tolerance sets against a tight reference in packet_path, too long for CI
# (doc/failures.md, section 4). REUSE=1 keeps the decks of an earlier run.
convergence: all
	$(PYTHON) -m piatik.convergence --out $(BUILD)/signoff/convergence --csv doc/convergence.csv -j 2 $(if $(REUSE),--reuse)

clean:
	rm -rf $(BUILD)
