# KIERS build and checks

BUILD := build
RTL := rtl/clock_gate.sv rtl/electrode_stepper.sv rtl/rail_reader.sv rtl/rail_service.sv rtl/sequencer.sv
VENV := $(BUILD)/venv

.PHONY: all rtl power layout layout-png venv test pulse clean print-rtl

all: rtl power layout

# Icarus image of the sequencer for d_cosim
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(RTL)
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ -s sequencer $(RTL)

# Sequencer idle power from its synthesised netlist
power: $(BUILD)/power/sequencer_idle_uw.txt

$(BUILD)/power/sequencer_idle_uw.txt: $(RTL) scripts/sequencer_power.sh scripts/power/idle_tb.sv scripts/power/idle_power.tcl
	scripts/sequencer_power.sh

# Drawn cells, from their Magic scripts
LAYOUT_CELLS := comparator
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null

# Picture of the drawn comparator for the documents
PYTHON_EXE ?= python3

layout-png: $(BUILD)/layout/comparator.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/comparator_layout.png

# Python for the project's own tests
venv: $(VENV)/bin/python

$(VENV)/bin/python:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet pytest

# Project tests, then sign-off of every configuration
test: all venv
	PYTHON=$(VENV)/bin/python scripts/run_tests.sh

# One whole pulse at the typical corner
pulse: all
	signoff sim signoff/kiers.toml pulse --corner tt --out $(BUILD)/signoff/pulse

clean:
	rm -rf $(BUILD)

# Sequencer sources, for scripts
print-rtl:
	@echo $(RTL)
