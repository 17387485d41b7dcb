SIGNOFF ?= signoff
CONFIG := signoff/wavrel.toml
BENCHES := trim thd noise idle chain loop vcm_loop startup osc
JOBS ?= $(shell nproc)

.PHONY: all netlist check-netlist characterise test unit signoff pending osc clean

all: netlist characterise

# generated netlists
netlist: spice/wavrel_trim.spice

spice/wavrel_trim.spice: scripts/gen_trim.tcl
	tclsh scripts/gen_trim.tcl > $@

check-netlist:
	tclsh scripts/gen_trim.tcl | diff -u spice/wavrel_trim.spice - > /dev/null || \
		{ echo "spice/wavrel_trim.spice differs from scripts/gen_trim.tcl; run make netlist"; exit 1; }

# typical corner, no mismatch
characterise:
	$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt --samples 0 -j $(JOBS) --out build/characterise
	@cat build/characterise/spec/table.md

test: check-netlist unit signoff pending

unit:
	tclsh tests/all.tcl

signoff:
	$(SIGNOFF) run $(CONFIG) -j $(JOBS)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# calibration oscillation against the ac centre frequency, outside ci
osc:
	$(SIGNOFF) sim $(CONFIG) osc --corner $(or $(CORNER),tt) -j $(JOBS) --out build/osc

clean:
	rm -rf build
