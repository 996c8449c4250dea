# the distribution's python, which .ci/run gives pytest and numpy
PYTHON ?= /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/pgood.vvp
PHASES_VVP := build/rtl/pgood_phases.vvp
CORE_GDS := build/layout/core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs

.PHONY: all build layout picture sim logic test unit signoff crossings cold-sweep starter-deck input-capacitor plots clean

all: build

build: $(VVP) $(PHASES_VVP) $(CORE_GDS)

$(VVP): rtl/pgood_ctrl.sv benches/pgood_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

$(PHASES_VVP): rtl/pgood_ctrl.sv benches/pgood_phases.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

layout: $(CORE_GDS)

$(CORE_GDS): layout/core.py layout/pen.py layout/doubler.py layout/detector.py
	mkdir -p $(dir $@)
	$(KLAYOUT) -rd output=$@ -r layout/core.py

# regenerates the committed picture of the drawn core
picture: $(CORE_GDS)
	klayout -zz -rd gds=$(CORE_GDS) -rd png=doc/core.png -r layout/picture.py

# wake-up of the whole macro at the typical corner
sim: build
	signoff sim signoff/hoswake.toml wakeup --corner tt

# controller bench around the model and reset test
logic:
	sh benches/logic.sh

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config -v || status=1; \
	done; \
	echo "--- signoff/pending"; cat signoff/pending; \
	exit $$status

# block benches at the crossings of the specification's ranges, outside CI
crossings: build
	signoff sim crossings/hoswake.toml ring nonoverlap taper pump detector \
	  --corner $(CROSSINGS) -j 8 --out build/crossings

# the starter deck's stress checks, typed out from the starter netlist
starter-deck:
	$(PYTHON) benches/starter_deck.py

# below the monitor's trip: 0.45 V held, and the input stepped through the
# trips, at every corner, outside CI. both parts run, and a miss in either
# fails the target
cold-sweep: build
	status=0; \
	signoff sim crossings/hoswake.toml cold_regulation --corner tt,slow,fast \
	  --at vdd=0.45 --at iload=0,1u -j 6 --out build/cold_sweep/regulation || status=1; \
	signoff sim crossings/hoswake.toml handover --corner tt,slow,fast,$(CROSSINGS) \
	  --at iload=1u --at ramp=12u,0.5u -j 8 --out build/cold_sweep/handover || status=1; \
	exit $$status

# input droop with 1 nF at VIN behind 1 and 10 kOhm, outside CI
input-capacitor: build
	signoff sim datasheet/hoswake.toml input_capacitor --corner fast,slow --at vdd=0.9 --at iload=5u \
	  --at rsource=1k,10k --at cinput=1n -j 4 --out build/input_capacitor

# typical curves of the datasheet from the benches and the model, outside CI
plots: build
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends python3-matplotlib >/dev/null
	$(PYTHON) doc/plots.py

clean:
	rm -rf build
