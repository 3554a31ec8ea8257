SIGNOFF ?= signoff
CONFIG := signoff/ashvel.toml
CORNER ?= tt

.PHONY: all build loop test unit signoff tables ring-spread swaps loop-full pump-balance phase-lock powerup crossings preset-settle \
        injection-test path-mismatch loop-crossings wire-load pump-enable model-noise model-params noise-plot sequencer-plot plots clean

all: build loop

build:
	$(MAKE) -C measure all
	$(MAKE) -C model all

# Main job: the whole transistor loop at one corner
loop: build
	$(SIGNOFF) sim $(CONFIG) loop --corner $(CORNER)

test: unit signoff

unit: build
	$(MAKE) -C measure test
	$(MAKE) -C model test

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

# Whole transistor legs at one corner, 100 and 72 reference cycles, about 40 CPU minutes each
loop-full: build
	benches/loop_full $(CORNER)

pump-balance:
	tools/pump_balance.sh build/pump_balance

phase-lock: build
	tools/phase_lock.sh build/phase_lock

powerup:
	tools/powerup.sh build/powerup

# Each block's shortest bench at the crossings of the ranges, outside CI (runs/crossings.md)
crossings: build
	tools/crossings.sh build/crossings

# The preset block alone at the corners, both temperature ends and the crossings (runs/preset.md)
preset-settle: build
	BLOCKS=vctrl_preset tools/crossings.sh build/preset_settle tt ss ff tt_cold tt_hot ss_cold ff_hot \
	  ff_hot_low_vdd ss_low_passives ff_high_passives

# Injection test on the whole transistor core, working and disabled injector (runs/kick.md)
injection-test: build
	tools/injection_test.sh $(CORNER)

# m and beta of the injection path over the mismatch seeds at ss and tt, outside CI (runs/path_mismatch.md)
path-mismatch: build
	tools/path_mismatch.sh build/path_mismatch

# The loop bench at the two crossings where the reference path once failed, outside CI (runs/crossings.md)
loop-crossings: build
	tools/loop_crossing.sh ss_cold
	tools/loop_crossing.sh ff_hot_low_vdd

# Every bench that holds a row at 1x and 2x wire load on the ring, the injector and the first divider
# cell, and doc/wire_load.rst from the runs (about 300 CPU minutes with the stock ngspice)
wire-load: build
	tools/wire_load.sh build/wire_load

# vctrl over the first cycles after the pump's enable, started as the loop bench starts (runs/pump_bench.md)
pump-enable:
	tools/pump_enable.sh build/pump_enable

# Noise rows of the model at one corner outside signoff (runs/noise.md)
model-noise:
	tools/model_noise.sh $(CORNER)

# The model bench's block measurements at tt, ss and ff, written to model/params (generated files)
model-params: build
	tools/model_params.sh tt ss ff

plots:
	tools/plots.sh

clean:
	rm -rf build

# The model's phase noise by source in both modes at tt, from the committed parameter file
noise-plot: build
	tools/noise_plot.sh model/params/tt.params

# A model cold start at N = 24 and a hop to N = 16 with the sequencer logic at tt
sequencer-plot: build
	tools/sequencer_plot.sh
