# ============================================================================
# Makefile  build, tests and sign-off of fusvern
# ============================================================================

PYTHON   ?= python3
CTRL_RTL := rtl/fusvern_ctrl_cosim.sv rtl/fusvern_ctrl.sv

.PHONY: all rtl sizing logic test convert signoff check clean

all: rtl

# ----------------------------------------------------------------------------
# Controller image for d_cosim
# ----------------------------------------------------------------------------
rtl: build/fusvern_ctrl.vvp

build/fusvern_ctrl.vvp: $(CTRL_RTL)
	mkdir -p build
	iverilog -g2012 -o $@ $(CTRL_RTL)

# ----------------------------------------------------------------------------
# Sizing tables (outside CI)
# ----------------------------------------------------------------------------
sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/starved_delay.py

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------
logic:
	$(PYTHON) tests/logic/run_logic.py

test: rtl
	$(PYTHON) -m pytest -q tests

convert: rtl
	$(PYTHON) -m fusvern.convert --interval-ps 2000 --corner tt

signoff: rtl
	signoff run signoff/fusvern.toml

check: test signoff

clean:
	rm -rf build
