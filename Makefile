# ----------------------------------------------------------------------------
# Makefile   Simulation, tests and sign-off of kirqtrimfilter
# ----------------------------------------------------------------------------

VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIG  := signoff/kirqtrimfilter.toml
CORNERS := tt slow_cold fast_hot
BLOCKS  := $(basename $(notdir $(wildcard benches/blocks/*_tb.spice)))

# the command benches that signoff starts find this python3 first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all setup trim test pytest signoff rtl logic flow layout blocks models model-records \
        crossings retrim compensation swing trim-laws trim-target layout-records plots results clean

all: trim

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# trim at the typical corner, printing the code and the filter figures
trim: setup
	signoff sim $(CONFIG) trim --corner tt --samples 0

# the open items are printed first, so that the last line stays signoff's
test: setup
	@echo "== Open items of the specification (signoff/pending)"
	@sed '/^#/d' signoff/pending
	$(MAKE) pytest signoff

pytest:
	$(PYTHON) -m pytest -q

# the tone bench co-simulates the compiled trim logic, and the filter
# benches simulate the extracted layouts
signoff: rtl layout
	signoff run $(CONFIG)
	for cell in $(LAYOUTS); do signoff run signoff/$$cell.toml || exit 1; done

# ----------------------------------------------------------------------------
# Trim logic
# ----------------------------------------------------------------------------

rtl: build/rtl/trim_ctrl.vvp

build/rtl/trim_ctrl.vvp: rtl/trim_ctrl.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $<

logic:
	python3 benches/logic.py

# stock OpenROAD flow into build/flow, timed at its slow and fast corners
flow:
	python3 benches/flow.py

# ----------------------------------------------------------------------------
# Layouts from the kit's device generators
# ----------------------------------------------------------------------------

COMMIT  := $(shell git rev-parse --short HEAD)
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := bias_tuned opamp bias_fixed vcm_gen trim_driver input_bank test_switch \
           capbank_i1 capbank_i2 capbank_i3 gain_slice

layout: $(LAYOUTS:%=build/layout/%.gds) $(LAYOUTS:%=build/layout/%.spice)

# Each cell is drawn in a folder of its own, where Magic also leaves the
# generated devices. A script that stops early writes no GDS.
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	rm -rf build/layout/$* $@
	mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl < /dev/null > magic.log 2>&1
	mv build/layout/$*/$*.gds $@

build/layout/capbank_i1.gds build/layout/capbank_i2.gds build/layout/capbank_i3.gds: layout/capbank.tcl
build/layout/capbank_i1.gds build/layout/capbank_i2.gds build/layout/capbank_i3.gds build/layout/gain_slice.gds: layout/mim.tcl

# The filter benches simulate signoff's extraction with the fingers merged,
# because every finger is a device of its own there.
build/layout/%.spice: build/layout/%.gds signoff/%.toml layout/merge.tcl
	signoff extract signoff/$*.toml
	tclsh layout/merge.tcl build/extracted/$*.spice $@

# ----------------------------------------------------------------------------
# Block testbenches, outside sign-off
# ----------------------------------------------------------------------------

models: $(CORNERS:%=build/models/%.spice)

build/models/%.spice: benches/blocks/header.sh
	@mkdir -p $(dir $@)
	sh $< $* > $@

blocks: models
	@for bench in $(BLOCKS); do \
	  echo "== $$bench"; \
	  ngspice -b benches/blocks/$$bench.spice 2>&1 | grep -E '^[a-z_0-9]+ += ' || exit 1; \
	done

# ----------------------------------------------------------------------------
# Runs recorded in doc/, outside sign-off
# ----------------------------------------------------------------------------

crossings: setup layout
	$(PYTHON) benches/crossings.py > build/crossings.csv
	$(PYTHON) doc/csvtable.py build/crossings.csv "benches/crossings.py (make crossings) at $(COMMIT)" \
	  "Worst figures at each crossing, from make crossings" > doc/crossings.rst

retrim: setup layout
	$(PYTHON) benches/retrim.py > build/retrim.csv
	$(PYTHON) doc/csvtable.py build/retrim.csv "benches/retrim.py (make retrim) at $(COMMIT)" \
	  "Code held across temperature, from make retrim" > doc/retrim.rst

compensation: setup layout
	$(PYTHON) benches/compensation.py > build/compensation.csv
	$(PYTHON) doc/csvtable.py build/compensation.csv "benches/compensation.py (make compensation) at $(COMMIT)" \
	  "Trim with each part of the compensation removed, from make compensation" > doc/compensation.rst

# tone ratio at every code into tests/cases, for the trim search's tests
trim-laws: setup layout
	$(PYTHON) benches/trim_laws.py

# tone ratio of the model filter centred at 6.4 MHz, the search's target
trim-target: setup layout
	$(PYTHON) benches/trim_target.py > build/trim_target.csv
	$(PYTHON) doc/csvtable.py build/trim_target.csv "benches/trim_target.py (make trim-target) at $(COMMIT)" \
	  "Tone ratio of the model filter at a 6.4 MHz centre, from make trim-target" > doc/trim_target.rst

# the drawn op-amp with the port resistance of its resistive extraction, and
# under a threshold gradient, at tt
layout-records: setup layout
	$(PYTHON) benches/layout_records.py rc > build/layout_rc.csv
	$(PYTHON) doc/csvtable.py build/layout_rc.csv "benches/layout_records.py rc (make layout-records) at $(COMMIT)" \
	  "Filter at tt with the drawn op-amp without and with its port resistance" > doc/layout_rc.rst
	$(PYTHON) benches/layout_records.py gradient > build/layout_gradient.csv
	$(PYTHON) doc/csvtable.py build/layout_gradient.csv "benches/layout_records.py gradient (make layout-records) at $(COMMIT)" \
	  "Filter at tt with a threshold gradient across the drawn op-amp" > doc/layout_gradient.rst

# long runs of the error model into doc/model_*.rst, raw results in build/model_records
model-records: setup layout
	$(PYTHON) benches/model_records.py

# open capbank branches at code 0 and fast_hot, against the floating bank of FLOATING_BANK
FLOATING_BANK := 3e3f2b0

swing: setup layout
	@mkdir -p build
	$(PYTHON) benches/swing.py $(FLOATING_BANK) doc/swing.rst > build/swing.csv

plots: setup layout
	$(PYTHON) doc/plots.py

# README results and the datasheet characteristics from the last sign-off run
results:
	$(PYTHON) doc/results.py

clean:
	rm -rf build
