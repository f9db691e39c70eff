PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/denlog.toml
CORE_CONFIG := signoff/denlog_core.toml
CORE_CELLS := denlog_ladder denlog_footer denlog_tree
SIM_BENCHES ?= law testmode
FLOW_NETLIST := build/flow/denlog_seq.v
ROUTED_SPICE := build/flow/denlog_seq_routed.sp

# process corner to the locked corner that carries its supply and resistor corner
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
SIGNOFF_CORNER := $(SIGNOFF_CORNER_$(CORNER))

# VREF is PTAT, 400 mV at 27 C
VREF := $(shell $(PYTHON) -c "print(round(0.4 * ($(TEMP) + 273.15) / 300.15, 6))")
AT := --corner $(SIGNOFF_CORNER) --samples 0 --at temp=$(TEMP) --at vref=$(VREF)

.PHONY: all tables layout pex layout-plot model sim wake testmode test check-corner clean flow flow-figures seq

all: build/denlog_seq.vvp tables layout model flow

build:
	mkdir -p build

# SIZING TABLES
tables: | build
	$(PYTHON) scripts/tables.py

# CORE LAYOUT
layout: | build
	$(PYTHON) layout/denlog_core.py build/gds

pex: layout
	signoff extract $(CORE_CONFIG) $(CORE_CELLS)

# the committed picture of the core
layout-plot: layout
	$(PYTHON) scripts/plot_layout.py build/gds/denlog_core.gds doc/denlog_core.png

# SEQUENCER FOR D_COSIM
build/denlog_seq.vvp: rtl/denlog_seq.sv | build
	iverilog -g2012 -o $@ $<

# VERILOG-A MODEL
model: build/model/denlog.osdi

build/model/denlog.osdi: model/denlog.va
	mkdir -p $(@D)
	openvaf $< -o $@

# SEQUENCER FLOW
FLOW_SOURCES := rtl/denlog_seq.sv flow/config.mk flow/constraint.sdc flow/corner_slack.tcl scripts/flow.sh

flow: $(FLOW_NETLIST) $(ROUTED_SPICE)

$(FLOW_NETLIST): $(FLOW_SOURCES)
	scripts/flow.sh

# the routed netlist at transistor level, for the benches that put the sequencer on VDDT
$(ROUTED_SPICE): $(FLOW_NETLIST) scripts/routed_spice.py
	$(PYTHON) scripts/routed_spice.py $< $@

flow-figures: flow
	$(PYTHON) scripts/seq_figures.py flow build/flow

# SEQUENCER TESTBENCHES ON THE RTL AND THE ROUTED NETLIST
PDK_ROOT ?= /opt/pdk
CELL_MODELS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_BENCH := tests/seq
SEQ_RTL := rtl/denlog_seq.sv
SEQ_GATES := -DFUNCTIONAL -DUNIT_DELAY=\#1 $(CELL_MODELS)/primitives.v $(CELL_MODELS)/sky130_fd_sc_hd.v $(FLOW_NETLIST)

# Every run starts from an empty folder, so a log that a failed run left behind is never read.
seq: $(FLOW_NETLIST)
	rm -rf build/seq
	mkdir -p build/seq
	iverilog -g2012 -o build/seq/check_rtl.vvp -s seq_check_tb $(SEQ_BENCH)/seq_model.sv $(SEQ_BENCH)/seq_check_tb.sv $(SEQ_RTL)
	iverilog -g2012 -o build/seq/check_gates.vvp -s seq_check_tb $(SEQ_BENCH)/seq_model.sv $(SEQ_BENCH)/seq_check_tb.sv $(SEQ_GATES)
	iverilog -g2012 -o build/seq/reset_rtl.vvp -s seq_reset_tb $(SEQ_BENCH)/seq_reset_tb.sv $(SEQ_RTL)
	iverilog -g2012 -o build/seq/reset_gates.vvp -s seq_reset_tb $(SEQ_BENCH)/seq_reset_tb.sv $(SEQ_GATES)
	for run in check_rtl check_gates reset_rtl reset_gates; do \
	  vvp -n build/seq/$$run.vvp >build/seq/$$run.log || exit 1; \
	done
	$(PYTHON) scripts/seq_figures.py seq \
	  --check build/seq/check_rtl.log build/seq/check_gates.log \
	  --reset build/seq/reset_rtl.log build/seq/reset_gates.log

# SIMULATION AT ONE CORNER
check-corner:
	@test -n "$(SIGNOFF_CORNER)" || { echo "unknown CORNER '$(CORNER)': use tt, ss or ff" >&2; exit 2; }
	@test -n "$(VREF)" || { echo "TEMP must be a number in C, not '$(TEMP)'" >&2; exit 2; }

sim: check-corner build/denlog_seq.vvp
	signoff sim $(CONFIG) $(SIM_BENCHES) $(AT)

wake: check-corner build/denlog_seq.vvp
	signoff sim $(CONFIG) wake $(AT)

testmode: check-corner build/denlog_seq.vvp
	signoff sim $(CONFIG) testmode $(AT)

# BLOCK BENCHES AT THE CROSSINGS, OUTSIDE CI
.PHONY: crossings
crossings: build/denlog_seq.vvp $(ROUTED_SPICE)
	$(PYTHON) scripts/crossings.py

# DATASHEET
# RUN may list several run folders. Give DATASHEET_OPTIONS=--no-model for a run without the model bench.
RUN ?= build/signoff/denlog
DATASHEET_OPTIONS ?=

.PHONY: datasheet
datasheet:
	$(PYTHON) scripts/datasheet.py $(RUN) $(DATASHEET_OPTIONS)

# UNIT TESTS
test: build/denlog_seq.vvp
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
