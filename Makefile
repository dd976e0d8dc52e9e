# ============================================================================
# Makefile  build, tests and sign-off of fusvern
# ============================================================================

PYTHON   ?= python3
CTRL_RTL := rtl/fusvern_ctrl_cosim.sv rtl/fusvern_ctrl.sv
GDS      := build/layout/fusvern_pump_array.gds

.PHONY: all rtl layout sizing sizing-plot logic flow test convert signoff check results datasheet crossings startup extracted clean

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

# Sign-off holds one run token a bench while the bench's own ngspice runs
# wait for slots, one a core; twice as many tokens as cores let every bench
# start at once, and the slots keep the machine from being overloaded
# (design notes 1.39).
signoff: rtl layout
	signoff run signoff/pumps.toml
	signoff run -j $$(( 2 * $$(nproc) )) signoff/fusvern.toml

check: test signoff

# README section 1 from the sign-off tables of the last run
results:
	$(PYTHON) doc/results.py

# Datasheet tables and plots from the last run of signoff/fusvern.toml
# with the figures of make extracted, where that run is in build/
EXTRACTED_RUNS := $(wildcard build/signoff/fusvern_extracted.sim.convert build/signoff/fusvern_extracted.sim.trimmed)

datasheet:
	$(PYTHON) doc/datasheet.py $(if $(EXTRACTED_RUNS),--extracted $(EXTRACTED_RUNS))

# ----------------------------------------------------------------------------
# Crossings of the specification's ranges (outside CI)
# ----------------------------------------------------------------------------
crossings: rtl layout
	signoff run crossings/fusvern_crossings.toml

# Bias settling after power-up at the three corners (outside CI), for the
# datasheet's wait before the first arm; runs in build/signoff/fusvern.sim.startup
startup: rtl layout
	signoff sim signoff/fusvern.toml startup --corner tt,ss_cold,ff_hot

# Converter benches on the kit cells as extracted (outside CI): convert at
# every corner, and the tester procedure at ss_cold, where the trim lies
# nearest the DAC's end; runs in build/signoff/fusvern_extracted.sim.*
extracted: rtl layout
	signoff sim signoff/fusvern_extracted.toml convert --corner tt,ss_cold,ff_hot
	signoff sim signoff/fusvern_extracted.toml trimmed --corner ss_cold

clean:
	rm -rf build
