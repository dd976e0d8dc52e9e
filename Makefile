# ============================================================================
# Makefile  build, tests and sign-off of fusvern
# ============================================================================

PYTHON   ?= python3
CTRL_RTL := rtl/fusvern_ctrl_cosim.sv rtl/fusvern_ctrl.sv
GDS      := build/layout/fusvern_pump_array.gds

.PHONY: all rtl layout sizing sizing-plot logic flow test convert signoff check results datasheet crossings clean

all: rtl layout

# ----------------------------------------------------------------------------
# Controller image for d_cosim
# ----------------------------------------------------------------------------
rtl: build/fusvern_ctrl.vvp

build/fusvern_ctrl.vvp: $(CTRL_RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(CTRL_RTL)

# ----------------------------------------------------------------------------
# Pump array layout
# ----------------------------------------------------------------------------
layout: $(GDS)

$(GDS): layout/fusvern_pump_array.py spice/fusvern_pump_array.spice
	$(PYTHON) layout/fusvern_pump_array.py

# ----------------------------------------------------------------------------
# Sizing tables and their plot (outside CI)
# ----------------------------------------------------------------------------
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/starved_delay.py

sizing-plot: sizing
	$(PYTHON) sizing/plot_tables.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
logic:
	$(PYTHON) tests/logic/run_logic.py

# Controller through the stock OpenROAD flow, slack at the slow and fast corners
flow:
	$(PYTHON) flow/run_flow.py

test: rtl
	$(PYTHON) -m pytest -q tests

convert: rtl
	$(PYTHON) benches/convert_once.py --interval-ps 2000 --corner tt

signoff: rtl layout
	signoff run signoff/pumps.toml
	signoff run signoff/fusvern.toml

check: test signoff

# README section 1 from the sign-off tables of the last run
results:
	$(PYTHON) doc/results.py

# Datasheet tables and plots from the last run of signoff/fusvern.toml
datasheet:
	$(PYTHON) doc/datasheet.py

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges (outside CI)
# ----------------------------------------------------------------------------
crossings: rtl layout
	signoff run crossings/fusvern_crossings.toml

clean:
	rm -rf build
