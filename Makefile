IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3
CONFIG := signoff/phasetree.toml

.PHONY: all rtl test flow signoff plots clean

all: rtl

rtl: build/rtl/cal_fsm.vvp

build/rtl/cal_fsm.vvp: rtl/cal_fsm.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ $<

test: rtl fsm-bench
	$(PYTHON) -m pytest -q tests

flow:
	$(PYTHON) flow/run.py

signoff: rtl layout
	signoff run signoff/phase_tree.toml
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m phasetree.plots build/signoff/phasetree/spec/top/tt_flo_mhz_960 doc/plots build/signoff/phasetree/spec/values.csv

clean:
	rm -rf build

# LAYOUT
# klayout.db comes with the EDA Python; python3 is used only where it has the module too.
LAYOUT_PYTHON := $(shell if [ -n "$$PYTHON_EXE" ]; then echo "$$PYTHON_EXE"; elif python3 -c "import klayout.db" 2>/dev/null; then echo python3; fi)

.PHONY: layout layout-plot wire-table

layout:
	@test -n "$(LAYOUT_PYTHON)" || { echo "layout: no Python with klayout.db (set PYTHON_EXE)"; exit 1; }
	$(LAYOUT_PYTHON) layout/phase_tree.py

# Capacitance of every switching net in signoff's extraction of the drawn tree.
wire-table: layout
	signoff run signoff/phase_tree.toml --only pex
	$(PYTHON) layout/wire_table.py build/signoff/phase_tree/netlists/phase_tree.spice

layout-plot: layout
	$(LAYOUT_PYTHON) layout/plot.py build/gds/phase_tree.gds doc/plots/layout.png

# FSM TESTBENCH
# Both testbenches are compiled on every call, so a patched copy of cal_fsm is never judged by an older build.
FSM_BUILD := build/fsm
FSM_SOURCES := rtl/cal_fsm.sv model/phasetree_model.sv tests/fsm/cal_fsm_tb.sv

.PHONY: fsm-bench fsm-build model-sweep model-params model-plot

fsm-build:
	mkdir -p $(FSM_BUILD)
	$(IVERILOG) -g2012 -o $(FSM_BUILD)/cal_fsm_tb.vvp $(FSM_SOURCES)
	$(IVERILOG) -g2012 -o $(FSM_BUILD)/cal_fsm_reset_tb.vvp rtl/cal_fsm.sv tests/fsm/cal_fsm_reset_tb.sv

fsm-bench: fsm-build
	$(VVP) -n $(FSM_BUILD)/cal_fsm_tb.vvp +cases=tests/cases
	$(VVP) -n $(FSM_BUILD)/cal_fsm_reset_tb.vvp

# About 20 seconds; the tables are copied into the model sweeps note.
model-sweep: fsm-build
	$(VVP) -n $(FSM_BUILD)/cal_fsm_tb.vvp +cases=tests/cases +sweep=$(FSM_BUILD)/model-sweep.txt
	$(PYTHON) -m phasetree.model_sweep $(FSM_BUILD)/model-sweep.txt

# Six sign-off simulations at once, some six CPU minutes each; rewrites tests/cases/model_*.txt.
model-params: rtl layout
	$(PYTHON) -m phasetree.model_params

# From the model bench runs that make model-params leaves in build/model-params.
model-plot:
	$(PYTHON) -m phasetree.model_plot doc/plots/model_steps.png build/model-params/model_tt/spec/model/tt_* \
		build/model-params/model_ss_cold/spec/model/ss_cold_* build/model-params/model_ff_hot/spec/model/ff_hot_*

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
