SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(wildcard layout/*.py))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup typical test pytest layout signoff crossings lock clean

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE MACRO AT TYPICAL
typical: setup
	$(SIGNOFF) sim signoff/cumora.toml powerup --corner tt

# LAYOUT
layout: $(LAYOUTS) build/netlist/trimdiv.spice

build/gds/%.gds: layout/%.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $<

# EXTRACTED NETLISTS
build/netlist/trimdiv.spice: build/gds/trimdiv.gds cells/trimdiv.spice signoff/trimdiv.toml cumora/extracted.py
	@mkdir -p build/netlist
	$(SIGNOFF) extract signoff/trimdiv.toml trimdiv -D merged=
	$(PYTHON) -m cumora.extracted build/extracted/trimdiv.spice > $@.part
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
