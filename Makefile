SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: setup typical test pytest signoff lock clean

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE MACRO AT TYPICAL
typical: setup
	$(SIGNOFF) sim signoff/cumora.toml powerup --corner tt

# TESTS AND SIGN-OFF
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
