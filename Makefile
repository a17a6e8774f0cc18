IVERILOG ?= iverilog
PYTHON ?= python3
CONFIG := signoff/phasetree.toml

.PHONY: all rtl test signoff plots clean

all: rtl

rtl: build/rtl/cal_fsm.vvp

build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

test: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl layout
	signoff run signoff/phase_tree.toml
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m phasetree.plots build/signoff/phasetree/spec/top/tt_flo_mhz_960 doc/plots

clean:
	rm -rf build

# LAYOUT
# klayout.db comes with the EDA Python; python3 is used only where it has the module too.
LAYOUT_PYTHON := $(shell if [ -n "$$PYTHON_EXE" ]; then echo "$$PYTHON_EXE"; elif python3 -c "import klayout.db" 2>/dev/null; then echo python3; fi)

.PHONY: layout layout-plot layout-balance

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout: no Python with klayout.db (set PYTHON_EXE)"; exit 1; }
	$(LAYOUT_PYTHON) layout/phase_tree.py

# One more step of the widening table from the extracted tree; repeat until it holds still.
layout-balance: layout
	signoff extract signoff/phase_tree.toml
	$(LAYOUT_PYTHON) layout/balance.py

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/phase_tree.gds doc/plots/layout.png

# RECORDS
# Long runs kept out of CI, each from its own configuration in records/.
RAMP_RUN := build/signoff/top_from_ramp.sim.top_from_ramp/spec/top_from_ramp/tt_flo_mhz_960.0
TOP_REFERENCE ?= build/signoff/phasetree.sim.top/spec/top/tt_flo_mhz_960.0

.PHONY: top-from-ramp top-from-ramp-check

# TOP_REFERENCE is the folder of a normal top run at tt and 960 MHz
# (signoff sim $(CONFIG) top --corner tt --at flo_mhz=960), or its final code.
top-from-ramp: rtl layout
	signoff sim records/top_from_ramp.toml top_from_ramp --corner tt --at flo_mhz=960
	$(MAKE) -s top-from-ramp-check

top-from-ramp-check:
	$(PYTHON) -m phasetree.top_from_ramp $(RAMP_RUN) $(TOP_REFERENCE) --vdd 1.8 --flo-mhz 960
