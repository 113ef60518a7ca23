# ----------------------------------------------------------------------------
# Makefile    navy_slice benches, tests and sign-off
# ----------------------------------------------------------------------------

CONFIG  := signoff/navy_slice.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER  ?= tt
PYTHON  ?= python3
SHELL   := bash

BLOCKS  := ota_core fb_string bias_ref bias_dist
OSDI    := build/model/navy_amp.osdi
LEF     := build/lef/navy_slice.lef
PDK_ROOT ?= /opt/pdk
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all function bench test pytest signoff plots layout views model clean

# main job: the whole amplifier sampled through power-up and a range toggle
all: function

function: layout model
	signoff sim $(CONFIG) function --corner $(CORNER)

# one bench at one corner, e.g. make bench BENCH=step_fast CORNER=slow_hot
bench: layout model
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

test: pytest signoff

# every block, then the macro that places them, each with its picture; the
# GDS is never committed
layout:
	for cell in $(BLOCKS) navy_slice; do \
	    $(PYTHON) layout/$$cell.py build/gds/$$cell.gds --png doc/img/$$cell.png || exit 1; \
	done

# LEF abstract of the macro, by Magic from its GDS; Magic exits 0 on most
# errors, so the target checks that the file was written
views: layout
	@mkdir -p $(dir $(LEF)); rm -f $(LEF)
	magic -dnull -noconsole -rcfile $(MAGICRC) views/lef.tcl > build/lef/magic.log 2>&1 \
	    || { cat build/lef/magic.log; exit 1; }
	@grep -q "^END navy_slice" $(LEF) || { cat build/lef/magic.log; echo "error: no LEF written" >&2; exit 1; }

# behavioural model of navy_amp
model: $(OSDI)

$(OSDI): model/navy_amp.va
	@mkdir -p $(dir $@)
	openvaf $< -o $@

pytest: views
	$(PYTHON) -m pytest -q tests

# Every configuration is run whole. The open items are printed after the
# verdict, and the target fails on any verdict but SIGNOFF PASS or OPEN.
signoff: layout views model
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
PLOTTED := model loop_fast loop_mid loop_slow noise_slow toggle_ranges step_fast

# A bench with a missed row still leaves its record; a record that is
# missing stops plots.py.
plots: layout model
	for bench in $(PLOTTED); do \
	    signoff sim $(CONFIG) $$bench --corner tt || echo "plots: $$bench exited with a missed or unmeasured row"; \
	done
	$(PYTHON) scripts/plots.py

# ----------------------------------------------------------------------------
# Characterisation
# ----------------------------------------------------------------------------
# The three ranges at the four corners, outside CI. A failed run does not
# stop the others. Its exit status is kept beside its log and listed in the
# tables, and the target fails after writing them. Each run takes one core.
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
# and draws the datasheet's error histogram, which needs matplotlib.
# burst-toggle also runs samples 496 to 515 on the extracted core, with the
# toggle and against FAST held high, and counts the samples lost there.
# burst-chop first runs the offset bench's 30 mismatch samples at CORNER, and
# its model carries the slow-range offset of the worst sample. Every target
# writes its own RESULTS.txt; build/burst/RESULTS.txt gathers them, and the
# datasheet's table of the long records is made from it. SIM_FLAGS goes to
# every run, e.g. SIM_FLAGS=--schematic while the layouts lag the schematic.
BURST      := sweeps/burst.toml
BURST_DIR  := build/burst
SIM_FLAGS  ?=
burst_run   = $(BURST_DIR)/$(1)/spec/burst_$(1)/$(CORNER)
burst_sim   = signoff sim $(BURST) $(1) --corner $(CORNER) $(SIM_FLAGS) -j 1 --out $(BURST_DIR)/$(2)
burst_make  = make $@ CORNER=$(CORNER)$(if $(SIM_FLAGS), SIM_FLAGS=$(SIM_FLAGS))
burst_done  = --target $@ --command "$(burst_make)" --options="$(SIM_FLAGS)" --out $(BURST_DIR)/$(1)/RESULTS.txt

define burst_table
	for record in fast slow toggle chop; do \
	    [ ! -f $(BURST_DIR)/$$record/RESULTS.txt ] || cat $(BURST_DIR)/$$record/RESULTS.txt; \
	done > $(BURST_DIR)/RESULTS.txt
	{ printf '.. Generated by make $@ from $(BURST_DIR)/RESULTS.txt, which scripts/burst_results.py\n'; \
	  printf '   writes. Do not edit.\n\nThe results of the long records are given below as the script printed them.\n\n::\n\n'; \
	  sed 's/^/    /' $(BURST_DIR)/RESULTS.txt; } > doc/tables/bursts.rst
endef

.PHONY: burst-fit burst-fast burst-slow burst-toggle burst-chop burst-table

# the datasheet's table from the results already in build/burst
burst-table:
	$(burst_table)

burst-fit: layout model
	$(call burst_sim,model,fit)

burst-fast: burst-fit
	$(call burst_sim,burst_fast,fast)
	$(call burst_sim,burst_excerpt,excerpt)
	$(PYTHON) scripts/burst_plot.py $(call burst_run,fast)/samples.csv doc/img/burst_hist.png \
	    --title "ADC burst, fast range, Verilog-A model at $(CORNER)"
	$(PYTHON) scripts/burst_results.py $(call burst_run,fast) $(call burst_run,excerpt) $(call burst_done,fast)
	$(burst_table)

burst-slow: burst-%: burst-fit
	$(call burst_sim,burst_$*,$*)
	$(PYTHON) scripts/burst_results.py $(call burst_run,$*) $(call burst_done,$*)
	$(burst_table)

burst-toggle: burst-fit
	$(call burst_sim,burst_toggle,toggle)
	$(call burst_sim,burst_toggle_excerpt,toggle_excerpt)
	$(PYTHON) scripts/burst_results.py $(call burst_run,toggle) $(call burst_run,toggle_excerpt) \
	    $(call burst_done,toggle)
	$(burst_table)

burst-chop: burst-fit
	$(call burst_sim,offset,offset) --samples 30
	$(call burst_sim,burst_chop,chop)
	$(PYTHON) scripts/burst_results.py $(call burst_run,chop) $(call burst_done,chop)
	$(burst_table)

clean:
	rm -rf build
