# ----------------------------------------------------------------------------
# Makefile    navy_slice benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/navy_slice.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
PYTHON  ?= python3
SHELL   := bash

LAYOUT  := build/gds/ota_core.gds
OSDI    := build/model/navy_amp.osdi

.PHONY: all function bench test pytest signoff plots layout model clean

# main job: the whole amplifier sampled through power-up and a range toggle
all: function

function: layout model
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=step_fast CORNER=slow_hot
bench: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

# drawn core and its picture; the GDS is never committed
layout:
	$(PYTHON) layout/ota_core.py $(LAYOUT) --png doc/img/layout.png

# behavioural model of navy_amp
model: $(OSDI)

$(OSDI): model/navy_amp.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

pytest:
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. The open items are printed after the
# verdict, and the target fails on any verdict but SIGNOFF PASS or OPEN.
signoff: layout model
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
PLOTTED := model loop_fast loop_slow noise_slow

plots: layout model
	for bench in $(PLOTTED); do signoff sim $(CONFIG) $$bench --corner tt || exit 1; done
	$(PYTHON) scripts/plots.py

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
# Both ranges at the four corners, outside CI. A failed run does not stop the
# others. Its exit status is kept beside its log and listed in the tables, and
# the target fails after writing them. Each run takes one core.
CHAR_DIR  := build/char
CHAR_JOBS ?= 2

.PHONY: characterise
characterise: layout
	@mkdir -p $(CHAR_DIR); rm -f $(CHAR_DIR)/*.rc
	$(PYTHON) scripts/characterise.py plan > $(CHAR_DIR)/plan.txt
	xargs -a $(CHAR_DIR)/plan.txt -L 1 -P $(CHAR_JOBS) bash -c \
	    'signoff sim sweeps/characterise.toml "$$@" -j 1 --out $(CHAR_DIR)/$$0 > $(CHAR_DIR)/$$0.log 2>&1; echo $$? > $(CHAR_DIR)/$$0.rc'
	$(PYTHON) scripts/characterise.py collect $(CHAR_DIR) --csv $(CHAR_DIR)/characterisation.csv \
	    --rst doc/tables/characterisation.rst --command "make characterise"

# ----------------------------------------------------------------------------
# Long records
# ----------------------------------------------------------------------------
# ADC bursts on the Verilog-A model, outside CI, each after a fit of the model
# at CORNER. burst-fast also runs its first 20 samples on the extracted core
# and draws the error histogram, which needs matplotlib. Every target writes
# its own RESULTS.txt, and build/burst/RESULTS.txt gathers them.
BURST      := sweeps/burst.toml
BURST_DIR  := build/burst
BURST_OSDI := build/model/navy_amp.osdi
burst_run   = $(BURST_DIR)/$(1)/spec/burst_$(1)/$(CORNER)

.PHONY: burst-fit burst-fast burst-slow burst-toggle

burst-fit: layout
	@mkdir -p $(dir $(BURST_OSDI))
	[ $(BURST_OSDI) -nt model/navy_amp.va ] || openvaf model/navy_amp.va -o $(BURST_OSDI)
	signoff sim $(BURST) model --corner $(CORNER) -j 1 --out $(BURST_DIR)/fit

burst-fast: burst-fit
	signoff sim $(BURST) burst_fast --corner $(CORNER) -j 1 --out $(BURST_DIR)/fast
	signoff sim $(BURST) burst_excerpt --corner $(CORNER) -j 1 --out $(BURST_DIR)/excerpt
	$(PYTHON) scripts/burst_plot.py $(call burst_run,fast)/samples.csv $(BURST_DIR)/fast/error_hist.png \
	    --title "ADC burst, fast range, Verilog-A model at $(CORNER)"
	$(PYTHON) scripts/burst.py results $(call burst_run,fast) $(call burst_run,excerpt) \
	    --target burst-fast --command "make burst-fast CORNER=$(CORNER)" --out $(BURST_DIR)/fast/RESULTS.txt
	cat $(BURST_DIR)/*/RESULTS.txt > $(BURST_DIR)/RESULTS.txt

burst-slow burst-toggle: burst-%: burst-fit
	signoff sim $(BURST) burst_$* --corner $(CORNER) -j 1 --out $(BURST_DIR)/$*
	$(PYTHON) scripts/burst.py results $(call burst_run,$*) \
	    --target $@ --command "make $@ CORNER=$(CORNER)" --out $(BURST_DIR)/$*/RESULTS.txt
	cat $(BURST_DIR)/*/RESULTS.txt > $(BURST_DIR)/RESULTS.txt

clean:
	rm -rf build
