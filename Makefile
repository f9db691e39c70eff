PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/denlog.toml
CORE_CONFIG := signoff/denlog_core.toml
CORE_CELLS := denlog_ladder denlog_footer denlog_tree
SIM_BENCHES ?= law testmode

# process corner to the locked corner that carries its supply and resistor corner
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
SIGNOFF_CORNER := $(SIGNOFF_CORNER_$(CORNER))

# VREF is PTAT, 400 mV at 27 C
VREF := $(shell $(PYTHON) -c "print(round(0.4 * ($(TEMP) + 273.15) / 300.15, 6))")
AT := --corner $(SIGNOFF_CORNER) --samples 0 --at temp=$(TEMP) --at vref=$(VREF)

.PHONY: all tables layout pex layout-plot model sim wake testmode test check-corner clean

all: build/denlog_seq.vvp tables layout model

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
crossings: build/denlog_seq.vvp
	$(PYTHON) scripts/crossings.py

# UNIT TESTS
test: build/denlog_seq.vvp
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
