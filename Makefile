PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VVP := build/rtl/pgood.vvp

.PHONY: all build sim test unit signoff clean

all: build

build: $(VVP)

$(VVP): rtl/pgood_ctrl.sv benches/pgood_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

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

clean:
	rm -rf build
