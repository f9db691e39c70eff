# denlog build, simulation and test targets

PYTHON ?= python3
CORNER ?= tt
TEMP ?= 27
CONFIG := signoff/denlog.toml
SIM_BENCHES ?= law testmode

# process corner to the locked corner that carries its supply and resistor corner
SIGNOFF_CORNER_tt := tt
SIGNOFF_CORNER_ss := ss_cold
SIGNOFF_CORNER_ff := ff_hot
SIGNOFF_CORNER := $(SIGNOFF_CORNER_$(CORNER))

# VREF is PTAT, 400 mV at 27 C
VREF := $(shell $(PYTHON) -c "print(round(0.4 * ($(TEMP) + 273.15) / 300.15, 6))")
AT := --corner $(SIGNOFF_CORNER) --samples 0 --at temp=$(TEMP) --at vref=$(VREF)

.PHONY: all tables sim wake testmode test check-corner clean

all: build/denlog_seq.vvp tables

build:
	mkdir -p build

# SIZING TABLES
tables: | build
	$(PYTHON) scripts/tables.py

# SEQUENCER FOR D_COSIM
build/denlog_seq.vvp: rtl/denlog_seq.sv | build
	iverilog -g2012 -o $@ $<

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

# UNIT TESTS
test: build/denlog_seq.vvp
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
