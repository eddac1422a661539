SIGNOFF ?= signoff
PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYOUTS := $(patsubst layout/%.py,build/gds/%.gds,$(filter-out layout/shapes.py,$(wildcard layout/*.py)))
NETLISTS := $(patsubst %,build/netlist/%.spice,rectifier limiter trimdiv bias)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTEST = $(PYTHON) -m pytest -q tests

.PHONY: setup typical test pytest model rtl layout curves plots signoff crossings burst lock clean

# SET-UP
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# WHOLE CHIP AT TYPICAL
# The power path's start-up, then a packet received by the whole chip.
typical: setup layout rtl
	$(SIGNOFF) sim signoff/cumora.toml powerup --corner tt
	$(SIGNOFF) sim signoff/receiver.toml rx_packet --corner tt --out build/typical

# ENVELOPE MODEL
model: build/model/cumora.osdi

build/model/cumora.osdi: model/cumora.va
	@mkdir -p build/model
	openvaf $< -o $@

# PACKET LOGIC
rtl: build/rtl/packet.vvp

build/rtl/packet.vvp: benches/packet_cosim.sv rtl/packet.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ benches/packet_cosim.sv rtl/packet.sv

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
# The receiver's configuration starts first, in the background, once the layouts and the logic are
# built, because its whole-chip packets are the longest runs; pytest and the other configurations
# run beside it. Its log is printed once the others are done. The two share the cores, a quarter
# to the others, so that no more simulations run at once than there are cores.
CORES := $(shell nproc)
OTHER_CORES := $(shell echo $$(( $(CORES) / 4 > 1 ? $(CORES) / 4 : 1 )))
RECEIVER_CORES := $(shell echo $$(( $(CORES) - $(OTHER_CORES) > 1 ? $(CORES) - $(OTHER_CORES) : 1 )))

test: setup model rtl layout
	$(MAKE) --no-print-directory signoff WITH_PYTEST=1

pytest: model
	$(PYTEST)

signoff: rtl layout
	@mkdir -p build
	@$(SIGNOFF) run -j $(RECEIVER_CORES) signoff/receiver.toml > build/receiver.log 2>&1 & receiver=$$!; \
	status=0; \
	$(if $(WITH_PYTEST),$(PYTEST) || status=1;) \
	for config in $(filter-out signoff/receiver.toml,$(CONFIGS)); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run -j $(OTHER_CORES) $$config || status=1; \
	done; \
	wait $$receiver || status=1; \
	echo "== $(SIGNOFF) run signoff/receiver.toml"; \
	cat build/receiver.log; \
	exit $$status

# PLOTS FOR THE DOCUMENTS
# curves runs the model bench and the power-up at tt and the transfer sweep on their netlists.
curves: setup model layout
	rm -rf build/datasheet
	$(SIGNOFF) sim signoff/cumora.toml model --corner tt --out build/datasheet/model
	$(SIGNOFF) sim signoff/cumora.toml powerup --corner tt --out build/datasheet/powerup
	$(PYTHON) -m cumora.transfer --fit build/datasheet/model/spec/model/tt --out build/datasheet/transfer

plots: layout
	$(KLAYOUT_PYTHON) -m cumora.plots --layouts
	$(PYTHON) -m cumora.plots --curves build/datasheet

# CROSSINGS, OUTSIDE CI
crossings: setup layout
	$(PYTHON) -m cumora.crossings

# BURST RECORD, OUTSIDE CI
# The model is fitted at tt by its own bench, then run over the load bursts.
burst: setup model layout
	rm -rf build/burst
	$(SIGNOFF) sim signoff/cumora.toml model --corner tt --out build/burst/fit
	$(PYTHON) -m cumora.burst --fit build/burst/fit/spec/model/tt

lock:
	$(SIGNOFF) lock

clean:
	rm -rf build
