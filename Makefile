SIGNOFF ?= signoff
CONFIG := signoff/ashvel.toml
CORNER ?= tt

.PHONY: all build loop test unit signoff tables ring-spread swaps plots clean

all: build loop

build:
	$(MAKE) -C measure all

# Main job: the whole transistor loop at one corner
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

test: unit signoff

unit: build
	$(MAKE) -C measure test

signoff: build
	@echo "Pending rows (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'
	$(SIGNOFF) run $(CONFIG)

# SWEEPS OUTSIDE CI
tables:
	tools/device_tables.sh tt doc/tables

ring-spread: build
	tools/ring_spread.sh build/ring_spread --full

swaps: build
	benches/swaps

plots:
	tools/plots.sh

clean:
	rm -rf build
