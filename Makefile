# ----------------------------------------------------------------------------
# Makefile    navy_slice benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/navy_slice.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
PYTHON  ?= python3
SHELL   := bash

LAYOUT  := build/gds/ota_core.gds

.PHONY: all function bench test pytest signoff plots layout clean

# main job: the whole amplifier sampled through power-up and a range toggle
all: function

function: layout
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=step_fast CORNER=slow_hot
bench: layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

# drawn core and its picture; the GDS is never committed
layout:
	$(PYTHON) layout/ota_core.py $(LAYOUT) --png doc/img/layout.png

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. The open items are printed after the
# verdict, and the target fails on any verdict but SIGNOFF PASS or OPEN.
signoff: layout
	@mkdir -p build; status=0; \
	for config in $(CONFIGS); do \
	    signoff run $$config 2>&1 | tee build/signoff.log; \
	    [ $${PIPESTATUS[0]} -eq 0 ] || status=1; \
	    tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || status=1; \
	done; \
	echo "--- signoff/pending ---"; \
	cat signoff/pending; \
	exit $$status

# datasheet curves; needs matplotlib, which CI does not install
PLOTTED := step_fast step_slow loop_fast loop_slow noise_slow

plots: layout
	for bench in $(PLOTTED); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	$(PYTHON) scripts/plots.py

clean:
	rm -rf build
