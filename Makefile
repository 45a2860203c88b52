PYTHON ?= python3
# the python that has the klayout module
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/sc_gain_stage.toml

.PHONY: all logic layout sim test pytest signoff clean

all: logic

# icarus image that d_cosim loads in every whole-stage deck
logic: build/hold_ctrl.vvp

build/hold_ctrl.vvp: rtl/hold_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s hold_ctrl -o $@ $<

# drawn ota core, from the device sizes in the ota and cmfb netlists
layout: build/gds/ota_core.gds
	$(PYTHON_EXE) layout/rule_check.py

build/gds/ota_core.gds: layout/ota_core.py spice/ota.spice spice/cmfb.spice
	$(PYTHON_EXE) layout/ota_core.py

sim: logic
	signoff sim $(CONFIG) sine --corner tt

pytest:
	$(PYTHON) -m pytest -q

signoff: logic layout
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
