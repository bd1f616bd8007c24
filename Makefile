# KIERS build and checks

BUILD := build
RTL := rtl/clock_gate.sv rtl/electrode_stepper.sv rtl/rail_reader.sv rtl/rail_service.sv rtl/sequencer.sv
VENV := $(BUILD)/venv

.PHONY: all rtl power layout extracted layout-png venv test pulse crossings well_charge startup_offsets startup_long clean print-rtl

all: rtl power layout extracted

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
LAYOUT_CELLS := comparator switch_driver switch_driver_0v6
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(LAYOUT_CELLS:%=$(BUILD)/layout/%.gds)

# both drivers share one drawing
$(BUILD)/layout/switch_driver.gds $(BUILD)/layout/switch_driver_0v6.gds: layout/switch_driver_cell.tcl

$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(dir $@)
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< </dev/null

# The drawn cells' extracted netlists for the channel's decks
# signoff's extraction of each drawn driver, with the fingers of each transistor merged into one
# instance with m (scripts/merge_fingers.py), because separate fingers doubled the decks' time.
MERGED_CELLS := switch_driver switch_driver_0v6

extracted: $(MERGED_CELLS:%=$(BUILD)/merged/%.spice) $(BUILD)/named/comparator.spice

$(BUILD)/merged/%.spice: $(BUILD)/layout/%.gds circuits/%.sp signoff/switch_driver.toml scripts/merge_fingers.py
	signoff extract signoff/switch_driver.toml $*
	@mkdir -p $(dir $@)
	python3 scripts/merge_fingers.py $(BUILD)/extracted/$*.spice $@

# signoff's extraction of the comparator, its unit devices kept apart for their mismatch, with each
# transistor that is drawn as one given its schematic name for the benches' probes (scripts/name_devices.py)
$(BUILD)/named/comparator.spice: $(BUILD)/layout/comparator.gds circuits/comparator.sp signoff/comparator.toml scripts/name_devices.py
	signoff extract signoff/comparator.toml comparator
	@mkdir -p $(dir $@)
	python3 scripts/name_devices.py circuits/comparator.sp $(BUILD)/extracted/comparator.spice $@

# Pictures of the drawn cells for the documents, from KLayout's Python
LAYOUT_PNGS := comparator switch_driver switch_driver_0v6
PYTHON_EXE ?= python3

layout-png: $(LAYOUT_PNGS:%=doc/%_layout.png)

doc/%_layout.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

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

# Block benches at the crossings of the ranges, outside CI
crossings: all
	scripts/crossings.sh

# Long and patched-copy runs, outside CI
well_charge startup_offsets startup_long: all
	scripts/long_run.sh $@

clean:
	rm -rf $(BUILD)

# Sequencer sources, for scripts
print-rtl:
	@echo $(RTL)
