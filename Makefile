# Dual-rate track-and-hold
CONFIG := signoff/trackhold.toml
CONFIGS := $(filter-out signoff/corners.toml signoff/%.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
JOBS ?= 6
WHOLE := step sfdr function power power_slowest
LAYOUTS := th_caps th_cmfb th_ota th_switches th_bootswitch
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl layout merged couplings png plots unit sim bench signoff test sequencer flow model records crossed ripple-sweep clean

all: rtl layout merged

rtl: build/rtl/th_sequencer.vvp

build/rtl/th_sequencer.vvp: rtl/th_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -s th_sequencer -o $@ $<

# Magic does not fail on a script error in batch mode, so the GDS is removed first and must exist after.
layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/geometry.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) $< </dev/null >build/layout/$*.log 2>&1 || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { cat build/layout/$*.log; echo "layout: $@ was not written"; exit 1; }

# Magic's extraction through signoff, with each device's parallel fingers merged into one instance
# for the whole-circuit benches (signoff/trackhold.toml)
merged: $(LAYOUTS:%=build/merged/%.spice)

build/merged/%.spice: build/layout/%.gds signoff/%.toml cells/%.spice layout/merge_fingers.py
	signoff extract signoff/$*.toml $*
	mkdir -p build/merged
	python3 layout/merge_fingers.py build/extracted/$*.spice $@

# coupling of th_ota's inputs to every other net, inp's against inn's to the mirror image
couplings: merged
	python3 layout/couplings.py build/extracted/th_ota.spice inp inn d1p:d1n outp:outn cz_p:cz_n

# pictures of the drawn blocks for doc/, with KLayout's Python module
png: layout
	@for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/png.py $$cell || exit 1; done

# datasheet curves in doc/ from one run at tt, outside CI, with matplotlib from PyPI in build/venv
VENV := build/venv

$(VENV)/.matplotlib:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet matplotlib
	touch $@

plots: rtl layout merged $(VENV)/.matplotlib
	signoff sim $(CONFIG) $(WHOLE) --corner tt --samples 0 -j $(JOBS) --out build/plots
	$(VENV)/bin/python doc/plots.py build/plots

unit:
	python3 tests/run.py

sequencer: rtl
	bash benches/sequencer.sh

# the model's command bench at one corner, leaving its parameters in build/model
model: rtl layout merged
	signoff sim $(CONFIG) model --corner $(CORNER) --samples 0 --out build/model

# records too long for the transistors, on the model with the parameters of the typical corner:
# a ramp of 1024 DC levels and a 1024-point spectrum
records: CORNER = tt
records: model
	python3 benches/model.py records build/model/spec/model/tt/th_hold.params build/records

# the sequencer through the OpenROAD flow into build/flow, printing its figures
flow:
	bash benches/flow.sh

# whole circuit at one corner without mismatch, JOBS runs at a time, printing its figures
sim: rtl layout merged
	signoff sim $(CONFIG) $(WHOLE) --corner $(CORNER) --samples 0 -j $(JOBS)

# one bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench: rtl layout merged
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: rtl layout merged
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

# The configurations run side by side, each into its own log, printed in order once all have ended.
# The couplings table goes first, since one of its aims is on the pending list.
test: rtl layout merged unit couplings
	@mkdir -p build/test; pids=""; \
	for config in $(CONFIGS); do \
		signoff run $$config >build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

# each block's shortest bench at the crossings of the specification's ranges, outside CI
crossed: rtl layout merged
	bash benches/crossed.sh

# the ripple bench at ss_cold over 1 to 50 MHz on vdda, outside CI, for its least-rejected frequency
RIPPLE_FREQUENCIES := 1meg,2meg,5meg,10meg,15meg,20meg,24meg,30meg,40meg,50meg

ripple-sweep: rtl layout merged
	signoff sim $(CONFIG) ripple --corner ss_cold --samples 0 --at fripple=$(RIPPLE_FREQUENCIES) -j $(JOBS) --out build/ripple_sweep

clean:
	rm -rf build spec
