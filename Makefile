# the distribution's python, which .ci/run gives pytest and numpy
PYTHON ?= /usr/bin/python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/pgood.vvp
CORE_GDS := build/layout/core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
CROSSINGS := ff_hot_low,ss_cold_bcs,ff_hot_wcs

.PHONY: all build layout picture sim test unit signoff crossings clean

all: build

build: $(VVP) $(CORE_GDS)

$(VVP): rtl/pgood_ctrl.sv benches/pgood_cosim.sv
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

clean:
	rm -rf build
