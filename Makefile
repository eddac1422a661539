SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
NETLISTS := build/netlist/rectifier.spice build/netlist/limiter.spice build/netlist/trimdiv.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup typical test pytest layout signoff crossings lock clean

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE MACRO AT TYPICAL
typical: setup
	$(SIGNOFF) sim signoff/cumora.toml powerup --corner tt

# LAYOUT
layout: $(LAYOUTS) $(NETLISTS)

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $<

# EXTRACTED NETLISTS
# Each drawn block is extracted with its configuration's own netlist key emptied, because signoff
# would otherwise hand back the netlist that this step makes. Fingers and units are then merged.
build/netlist/%.spice: build/gds/%.gds cells/%.spice signoff/%.toml cumora/extracted.py
	@mkdir -p build/netlist
	$(SIGNOFF) extract signoff/$*.toml $* -D merged=
	$(PYTHON) -m cumora.extracted build/extracted/$*.spice > $@.part
	mv $@.part $@

# TESTS AND SIGN-OFF
test: setup pytest layout signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# CROSSINGS, OUTSIDE CI
crossings: setup layout
	$(PYTHON) -m cumora.crossings

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
