# Dual-rate track-and-hold
CONFIG := signoff/trackhold.toml
CORNER ?= tt
WHOLE := step sfdr function power

.PHONY: all rtl unit sim bench signoff test sequencer clean

all: rtl

rtl: build/rtl/th_sequencer.vvp

build/rtl/th_sequencer.vvp: rtl/th_sequencer.sv
	mkdir -p build/rtl
	iverilog -g2012 -s th_sequencer -o $@ $<

unit:
	python3 tests/run.py

sequencer: rtl
	bash benches/sequencer.sh

# whole circuit at one corner without mismatch, printing its figures
sim: rtl
	@for bench in $(WHOLE); do signoff sim $(CONFIG) $$bench --corner $(CORNER) --samples 0 || exit 1; done

# one bench at one corner: make bench BENCH=loop CORNER=ss_cold
bench: rtl
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) --samples 0

signoff: rtl
	signoff run $(CONFIG)

test: rtl unit
	signoff run $(CONFIG); status=$$?; \
	echo "Pending (signoff/pending):"; cat signoff/pending; exit $$status

clean:
	rm -rf build spec
