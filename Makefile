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

signoff: rtl
	signoff run $(CONFIG)

plots:
	$(PYTHON) -m phasetree.plots build/signoff/phasetree/spec/top/tt_flo_mhz_960 doc/plots

clean:
	rm -rf build
