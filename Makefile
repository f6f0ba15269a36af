# hawburstclock: build and sign-off.
#   make netlists   xschem leaf schematics -> build/xschem/*.spice, the core's joined schematic
#                   build/core/hbc_core.spice and its layout build/layout/hbc_core.gds
#   make gds        the core's layout alone (Magic, layout/hbc_core.tcl)
#   make layout-png doc/hbc_core_layout.png from the GDS (KLayout)
#   make burst      the main job: a burst at the typical corner, with its plot
#   make test       the project's own tests (measurement code, planted faults)
#   make logic      the tester logic's benches in Icarus and its stock OpenROAD flow
#   make signoff    signoff run on every configuration in signoff/
#   make crossings  outside CI: each block's shortest bench at the crossings (sweeps/crossings.toml)
#                   and the bad-strobe bench at three corners (sweeps/bad_strobe.toml)
#   make mismatch   outside CI: the burst on 8 fixed-seed mismatch samples at slow_cold
#   make model-records  outside CI: the model bench with its drift grid at each corner, then the
#                   model's frequency at every code and over supply and temperature (CSV)
#   make datasheet-plots  the datasheet's plots from a signoff run and the model's records
SHELL := /bin/bash
PYTHON ?= python3
SCH := $(wildcard xschem/*.sch)
NET := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all setup netlists gds layout-png burst test logic signoff crossings mismatch model-records datasheet-plots clean

all: netlists

netlists: $(NET) build/core/hbc_core.spice build/layout/hbc_core.gds

# xschem exits 1 with no netlist where HOME has no .xschem; undo_type memory keeps
# parallel runs apart. The netlist must open with the cell's own .subckt line.
build/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# The drawn core's schematic for LVS and simulation: the three leaves and spice/hbc_core.spice,
# without their estimated wire loads (the cparasitic lines): the layout's own are extracted.
build/core/hbc_core.spice: build/xschem/hbc_bias.spice build/xschem/hbc_dac.spice build/xschem/hbc_ring.spice spice/hbc_core.spice
	@mkdir -p build/core
	cat $^ | grep -vi ' cparasitic ' > $@

# The drawn core's layout, from its Magic script on the kit's device generators.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# a Python with KLayout's module (the machines' $PYTHON_EXE)
KPYTHON := $(or $(PYTHON_EXE),python3)
gds: build/layout/hbc_core.gds
build/layout/hbc_core.gds: layout/hbc_core.tcl layout/extblock.py
	@mkdir -p build/layout
	HBC_OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/magic.log 2>&1 \
	  || { tail -20 build/layout/magic.log; exit 1; }
	@grep -q '^hbc_core:' build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	$(KPYTHON) layout/extblock.py $@

layout-png: build/layout/hbc_core.gds
	$(KPYTHON) layout/plot_layout.py $< doc/hbc_core_layout.png

# Python packages that the tests and plots import (requirements.txt).
setup:
	$(PYTHON) -m pip install -q -r requirements.txt

# The main job: a burst at the typical corner, 1.2 V (the code found on the core at 1.2 V and
# 27 C, one strobe), its figures, and a plot of strobe, ph1 and ph2 in build/burst_typical.png.
burst: setup netlists
	@mkdir -p build
	signoff sim signoff/hawburstclock.toml burst --corner typical --at vdd=1.2 --at temp=27 -D burst_strobes=1 --out build/burst; status=$$?; \
	$(PYTHON) benches/plot_burst.py build/burst/spec/burst/typical*/burst.dat build/burst_typical.png \
	  --title "hawburstclock: burst at typical (tt, 1.2 V, 27 C), core extracted, other cells schematic" && \
	echo "plot: build/burst_typical.png"; exit $$status

# The project's own tests: measurement code on signals with known answers.
test: setup netlists
	$(PYTHON) -m pytest -q tests

# The tester logic: its bench around the model, its reset test and its flow (a few minutes).
logic:
	@for bench in tester reset flow; do \
	  signoff sim signoff/hawburstclock.toml $$bench --corner typical --out build/logic/$$bench || exit 1; done

# signoff run on every configuration in signoff/ (the limits files are included by them).
signoff: netlists
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

# Outside CI (an hour or more; SWEEP_JOBS runs at once, three unless set): the results, failures
# too, go in doc/crossings.md with the commit that made them; the table is
# $(SWEEP_OUT)/<name>/spec/table.md; both sweeps run, and the target fails if either does.
SWEEP_OUT ?= build
SWEEP_JOBS ?= 3
crossings: netlists
	@mkdir -p $(SWEEP_OUT) && echo "commit $$(git describe --always --dirty --abbrev=7)" | tee $(SWEEP_OUT)/crossings.commit
	signoff run sweeps/crossings.toml -j $(SWEEP_JOBS) --out $(SWEEP_OUT)/crossings; status=$$?; \
	signoff run sweeps/bad_strobe.toml -j $(SWEEP_JOBS) --out $(SWEEP_OUT)/bad_strobe || status=1; exit $$status

mismatch: netlists
	@mkdir -p $(SWEEP_OUT) && echo "commit $$(git describe --always --dirty --abbrev=7)" | tee $(SWEEP_OUT)/mismatch.commit
	signoff run sweeps/mismatch.toml -j $(SWEEP_JOBS) --out $(SWEEP_OUT)/mismatch

# Outside CI (about 5 CPU-minutes): the model bench at each corner with the trim code also run over
# the supply and temperature grid (MODEL_DRIFT=1), which fits the model's drift terms; then the
# records in $(SWEEP_OUT)/model-records, from the model with those parameters.
model-records: netlists
	@mkdir -p $(SWEEP_OUT)/model-records
	@for corner in typical slow_cold fast_hot; do \
	  MODEL_DRIFT=1 signoff sim signoff/hawburstclock.toml model --corner $$corner --out $(SWEEP_OUT)/model-records/$$corner || exit 1; \
	done
	$(PYTHON) benches/model_records.py $(SWEEP_OUT)/model-records --commit "$$(git describe --always --dirty --abbrev=7)"

# The datasheet's plots (doc/freq_code.png, doc/drift.png, doc/latency_parts.png) from a signoff
# run of the main configuration and the model's records (make model-records); LABEL and
# RECORDS_LABEL name the runs in the plots' titles.
DATASHEET_RUN ?= build/signoff/hawburstclock
LABEL ?= signoff run of $(shell git describe --always --dirty --abbrev=7)
RECORDS_LABEL ?= make model-records at $(shell git describe --always --dirty --abbrev=7)
datasheet-plots:
	$(PYTHON) benches/plot_datasheet.py --run $(DATASHEET_RUN) --codes $(SWEEP_OUT)/model-records/model_codes.csv \
	  --label "$(LABEL)" --records-label "$(RECORDS_LABEL)"

clean:
	rm -rf build
