PYTHON ?= python3
# the python that has the klayout module
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
CONFIG := signoff/sc_gain_stage.toml
CORE_CONFIG := signoff/ota_core.toml

.PHONY: all logic layout extract sim crossings sdr_sweep test pytest signoff clean

all: logic

# icarus image that d_cosim loads in every whole-stage deck
logic: build/hold_ctrl.vvp

build/hold_ctrl.vvp: rtl/hold_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -s hold_ctrl -o $@ $<

# drawn ota core, from the device sizes in the ota and cmfb netlists
layout: build/gds/ota_core.gds
	$(PYTHON_EXE) layout/rule_check.py

build/gds/ota_core.gds: layout/ota_core.py spice/ota.spice spice/boost.spice spice/cmfb.spice spice/ota_core.spice
	$(PYTHON_EXE) layout/ota_core.py

# the core as extracted, with its fingers merged into multi-finger devices
extract: build/extracted/ota_core_merged.spice

build/extracted/ota_core_merged.spice: build/gds/ota_core.gds layout/merge_fingers.py
	signoff extract -D merged= $(CORE_CONFIG)
	$(PYTHON) layout/merge_fingers.py build/extracted/ota_core.spice $@

.PHONY: flow
# the hold logic through the stock OpenROAD flow, at the slow and fast corners
flow:
	bash benches/hold_flow.sh

sim: logic extract
	signoff sim $(CONFIG) sine --corner tt

# each block's shortest bench at the crossings of the ranges, outside ci
crossings: logic extract
	signoff sim sweeps/crossings.toml settle loop cmloop boostloop core_loop startup --out build/sweeps/crossings

# sdr against input frequency at tt and ss_cold, outside ci. The plot is made
# even when a point failed, and the target then fails
sdr_sweep: logic extract
	$(PYTHON) sweeps/sdr_sweep.py; status=$$?; $(PYTHON) doc/make_plots.py --sdr && exit $$status

pytest:
	$(PYTHON) -m pytest -q

# the drawn core first, then the stage that simulates its extraction
signoff: logic layout extract
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

test: pytest signoff

clean:
	rm -rf build
