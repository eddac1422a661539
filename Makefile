SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/shapes.py,$(wildcard layout/*.py)))
NETLISTS := $(patsubst %,build/netlist/%.spice,rectifier limiter trimdiv bias)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup typical test pytest layout plots signoff crossings lock clean

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE MACRO AT TYPICAL
typical: setup layout
	$(SIGNOFF) sim signoff/cumora.toml powerup --corner tt

# LAYOUT
layout: $(LAYOUTS) $(NETLISTS)

build/gds/%.gds: layout/%.py layout/shapes.py
	@mkdir -p build/gds
	$(KLAYOUT_PYTHON) $<

# EXTRACTED NETLISTS
# Each drawn block is extracted with its netlist variable set empty, because signoff would otherwise
# hand back the netlist that this step makes. Fingers and units are then merged. The bias block is
# signed off in the limiter's configuration.
EXTRACT_CONFIG = $(if $(filter bias,$*),signoff/limiter.toml,signoff/$*.toml)

.SECONDEXPANSION:
build/netlist/%.spice: build/gds/%.gds cells/%.spice $$(EXTRACT_CONFIG) cumora/extracted.py
	@mkdir -p build/netlist
	$(SIGNOFF) extract $(EXTRACT_CONFIG) $* -D $*_netlist=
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

# PLOTS FOR THE DOCUMENTS
plots: layout
	$(KLAYOUT_PYTHON) -m cumora.plots --layouts

# CROSSINGS, OUTSIDE CI
crossings: setup layout
	$(PYTHON) -m cumora.crossings

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
