SIGNOFF ?= signoff
CONFIG := signoff/wavrel.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := trim thd noise idle chain loop vcm_loop startup psrr osc osc_first model_ac model logic flow
JOBS ?= $(shell nproc)
PYTHON_EXE ?= python3
DRAWN := wavrel_ota wavrel_res wavrel_cmain

.PHONY: all netlist check-netlist model layout rules plots characterise crossings test unit signoff pending osc calibrate sweep sampler curves clean

all: netlist model characterise

# generated netlists
netlist: spice/wavrel_trim.spice

spice/wavrel_trim.spice: scripts/gen_trim.tcl
	tclsh scripts/gen_trim.tcl > $@

# the section's model; every bench that simulates it compiles its own copy into its run folder
model: build/model/wavrel.osdi

build/model/wavrel.osdi: model/wavrel.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# drawn blocks, written to build/gds
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/common.py
	$(PYTHON_EXE) $<

# the project's own measure of lu.b and the wide-metal spacing
rules: layout
	$(PYTHON_EXE) layout/rules.py $(DRAWN:%=build/gds/%.gds)

# the datasheet's curves from the last signoff run of signoff/wavrel.toml and make sweep, outside ci
curves:
	tclsh scripts/plot_curves.tcl build/signoff/wavrel/spec build/sweep

# layout images for the docs, outside ci
plots: layout
	$(PYTHON_EXE) scripts/plot_layout.py $(DRAWN)

check-netlist:
	tclsh scripts/gen_trim.tcl | diff -u spice/wavrel_trim.spice - > /dev/null || \
		{ echo "spice/wavrel_trim.spice differs from scripts/gen_trim.tcl; run make netlist"; exit 1; }

# typical corner, no mismatch
characterise: layout
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/characterise
	@cat build/characterise/spec/table.md

test: check-netlist unit model layout rules signoff pending

unit:
	tclsh tests/all.tcl
	$(PYTHON_EXE) -m unittest tests/test_rules.py

# every configuration runs even when one before it fails
signoff:
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; exit $$status

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# the corners' crossings, outside ci
CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_bcs ff_cold_wcs
CROSSING_BENCHES := trim thd noise chain loop vcm_loop startup osc

crossings:
	@mkdir -p build/crossings
	@status=0; for corner in $(CROSSINGS); do \
		$(SIGNOFF) sim corners/crossings.toml $(CROSSING_BENCHES) --corner $$corner --samples 0 -j $(JOBS) --out build/crossings/$$corner \
			> build/crossings/$$corner.log 2>&1 || { echo "crossings: $$corner stopped"; status=1; }; \
		cat build/crossings/$$corner.log; \
	done; exit $$status

# calibration oscillation against the ac centre frequency, outside ci
osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(or $(CORNER),tt) -j $(JOBS) --out build/osc

# one bench of corners/BENCH.toml at tt, ss_cold and ff_hot side by side, into build/BENCH
define side_by_side
	@mkdir -p build/$(1)
	@for corner in tt ss_cold ff_hot; do \
		( $(SIGNOFF) sim corners/$(1).toml $(1) --corner $$corner --samples 0 --out build/$(1)/$$corner \
			> build/$(1)/$$corner.log 2>&1; echo $$? > build/$(1)/$$corner.status ) & \
	done; wait
	@status=0; for corner in tt ss_cold ff_hot; do \
		cat build/$(1)/$$corner.log; \
		[ "$$(cat build/$(1)/$$corner.status)" = 0 ] || { echo "$(1): $$corner stopped"; status=1; }; \
	done; exit $$status
endef

# the calibration logic around the transistors from power-up, outside ci
calibrate:
	$(call side_by_side,calibrate)

# every trim code at three corners side by side, outside ci
sweep:
	$(call side_by_side,sweep)

# the output's drive of the adc's switched sampling capacitor, outside ci
sampler:
	@mkdir -p build/sampler
	@status=0; for corner in tt ss_cold ff_hot; do \
		$(SIGNOFF) sim corners/sampler.toml sampler --corner $$corner --samples 0 -j $(JOBS) --out build/sampler/$$corner \
			> build/sampler/$$corner.log 2>&1 || { echo "sampler: $$corner stopped"; status=1; }; \
		cat build/sampler/$$corner.log; \
	done; exit $$status

clean:
	rm -rf build
