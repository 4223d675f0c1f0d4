# ----------------------------------------------------------------------------
# Makefile   Simulation, tests and sign-off of kirqtrimfilter
# ----------------------------------------------------------------------------

PYTHON  ?= python3
CONFIG  := signoff/kirqtrimfilter.toml
CORNERS := tt slow_cold fast_hot
BLOCKS  := $(basename $(notdir $(wildcard benches/blocks/*_tb.spice)))

.PHONY: all setup trim test pytest signoff blocks models clean

all: trim

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

# trim at the typical corner, printing the code and the filter figures
trim:
	signoff sim $(CONFIG) trim --corner tt

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q

signoff:
	signoff run $(CONFIG)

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

clean:
	rm -rf build
