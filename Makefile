# ditto-rung flow

SHELL := /bin/bash

# Put the clone's own virtual environment first on PATH, where there is one, so that
# the flow, pytest and the benches that signoff starts all run this clone's code
ifneq ($(wildcard .venv/bin/python3),)
export PATH := $(CURDIR)/.venv/bin:$(PATH)
endif
PYTHON ?= python3
DITTO := $(PYTHON) -m ditto_rung.cli
BUILD := build
CELLS := rung_ladder8
REFERENCE := rung_bias
GATE := rung_gate
REPORT := $(BUILD)/sizing/rung_ladder8.json
SOURCES := $(wildcard ditto_rung/*.py)

SIZING := $(CELLS:%=$(BUILD)/sizing/%.json)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
KIT_VIEWS := $(CELLS:%=$(BUILD)/netlist/%.cdl)
EXTRACTIONS := $(CELLS:%=$(BUILD)/rc/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
LEFS := $(CELLS:%=$(BUILD)/lef/%.lef)
SIGNOFF_LOG := $(BUILD)/signoff.log
LIMITS := signoff/rung_dac8.limits.toml
FIT := designs/process_fit.csv
REFERENCE_FIT := designs/reference_fit.csv
STUDY_CONFIG := signoff/reference_study.toml

.PHONY: all views sizing netlists layouts lefs extractions kit-lvs resistors rules extraction-agreement ladder-sweep ladder-wiring gate-sweep gate-study profiles fit reference-fit study study-layouts signoff pytest test clean
.DELETE_ON_ERROR:

all: signoff

views: netlists layouts lefs
sizing: $(SIZING)
netlists: $(NETLISTS) $(BUILD)/netlist/$(REFERENCE).spice $(BUILD)/netlist/$(GATE).spice
layouts: $(LAYOUTS) $(BUILD)/gds/$(REFERENCE).gds $(BUILD)/gds/$(GATE).gds
lefs: $(LEFS)
extractions: $(EXTRACTIONS)

# Size each cell from its design file, the process fit and the corners
$(BUILD)/sizing/%.json: designs/%.toml $(FIT) $(REFERENCE_FIT) $(LIMITS) $(SOURCES)
	$(DITTO) size $< -o $@

# Write and draw the reference and the gate-line driver from the ladder's report, which sizes all three
$(BUILD)/netlist/$(REFERENCE).spice $(BUILD)/netlist/$(GATE).spice: $(BUILD)/netlist/%.spice: $(REPORT) $(SOURCES)
	$(DITTO) netlist $< --cell $* -o $@

$(BUILD)/gds/$(REFERENCE).gds $(BUILD)/gds/$(GATE).gds: $(BUILD)/gds/%.gds: $(REPORT) $(SOURCES)
	$(DITTO) layout $< --cell $* -o $@

# Write each schematic netlist
$(BUILD)/netlist/%.spice: $(BUILD)/sizing/%.json $(SOURCES)
	$(DITTO) netlist $< -o $@

# Write each netlist as the kit's KLayout LVS reads it
$(BUILD)/netlist/%.cdl: $(BUILD)/sizing/%.json $(SOURCES)
	$(DITTO) netlist $< --view kit-lvs -o $@

# Draw each layout in KLayout
$(BUILD)/gds/%.gds: $(BUILD)/sizing/%.json $(SOURCES)
	$(DITTO) layout $< -o $@

# Abstract each layout into its LEF
$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds $(BUILD)/sizing/%.json $(SOURCES)
	$(DITTO) lef $< --report $(BUILD)/sizing/$*.json -o $@

# Extract each cell with the own RC extractor, the netlist that signoff signs off on
$(BUILD)/rc/%.spice: $(BUILD)/gds/%.gds $(BUILD)/netlist/%.spice $(SOURCES)
	$(DITTO) extract $(BUILD)/gds/$*.gds $(BUILD)/netlist/$*.spice -o $@

# Extract each cell with Magic through a copy of the configuration without the own netlists,
# since signoff extract hands back the own netlist of a cell that names one
MAGIC_CONFIG := $(BUILD)/magic.toml

$(MAGIC_CONFIG): signoff/rung_dac8.toml
	@mkdir -p $(BUILD)
	sed '/^extracted *=/d' $< > $@

$(BUILD)/extracted/%.spice: $(BUILD)/gds/%.gds $(BUILD)/netlist/%.spice $(MAGIC_CONFIG)
	signoff extract $(MAGIC_CONFIG) $*

# Set the own extractor beside hand figures and Magic, and time both on the ladder
extraction-agreement: $(BUILD)/sizing/rung_ladder8.json $(BUILD)/rc/rung_ladder8.spice $(BUILD)/extracted/rung_ladder8.spice $(MAGIC_CONFIG)
	$(DITTO) agreement --report $< --gds $(BUILD)/gds/rung_ladder8.gds --schematic $(BUILD)/netlist/rung_ladder8.spice \
		--own $(BUILD)/rc/rung_ladder8.spice --magic $(BUILD)/extracted/rung_ladder8.spice \
		--config $(MAGIC_CONFIG) -o $(BUILD)/agreement.md

# Run the kit's KLayout LVS on each cell, failing on a mismatch that signoff/pending does not hold
kit-lvs: $(LAYOUTS) $(KIT_VIEWS)
	@for cell in $(CELLS); do \
		$(DITTO) kit-lvs $(BUILD)/gds/$$cell.gds --schematic $(BUILD)/netlist/$$cell.cdl \
			--cell $$cell --runs $(BUILD)/kitlvs; status=$$?; \
		if [ $$status -eq 3 ] && grep -q '^unbuilt:lvs:kit_klayout' signoff/pending; then \
			echo "kit-lvs: the mismatch of $$cell is held open in signoff/pending"; \
		elif [ $$status -ne 0 ]; then \
			exit $$status; \
		fi; \
	done

# Hold each drawn rppd body to the length and width of the sizing report
resistors: $(BUILD)/gds/$(REFERENCE).gds $(BUILD)/gds/$(GATE).gds $(REPORT)
	@for cell in $(REFERENCE) $(GATE); do \
		$(DITTO) resistors $(BUILD)/gds/$$cell.gds --report $(REPORT) --cell $$cell || exit $$?; \
	done

# Measure latch-up reach and the spacing beside wide lines on every cell, failing on a violation
rules: $(LAYOUTS) $(BUILD)/gds/$(REFERENCE).gds $(BUILD)/gds/$(GATE).gds
	@for cell in $(CELLS) $(REFERENCE) $(GATE); do \
		$(DITTO) rules $(BUILD)/gds/$$cell.gds --cell $$cell -o $(BUILD)/rules/$$cell.json || exit $$?; \
	done

# Sweep every code of the ladder at each corner, extracted by Magic and by the own extractor,
# and compare both code by code with the schematic's sweep
ladder-sweep: $(BUILD)/sizing/rung_ladder8.json $(BUILD)/extracted/rung_ladder8.spice $(BUILD)/rc/rung_ladder8.spice \
		$(BUILD)/netlist/rung_ladder8.spice
	$(DITTO) sweep $< --netlist $(BUILD)/extracted/rung_ladder8.spice --limits $(LIMITS) --runs $(BUILD)/sweep/magic
	$(DITTO) sweep $< --netlist $(BUILD)/rc/rung_ladder8.spice --limits $(LIMITS) --runs $(BUILD)/sweep/own
	$(DITTO) sweep $< --netlist $(BUILD)/netlist/rung_ladder8.spice --limits $(LIMITS) --runs $(BUILD)/sweep/schematic
	$(DITTO) compare $(BUILD)/sweep/magic $(BUILD)/sweep/schematic
	$(DITTO) compare $(BUILD)/sweep/own $(BUILD)/sweep/schematic

# Sweep the extracted ladder once more with the gate line and Ir that the extracted reference and driver make
gate-sweep: $(BUILD)/sizing/rung_ladder8.json $(BUILD)/rc/rung_ladder8.spice $(BUILD)/extracted/$(REFERENCE).spice \
		$(BUILD)/extracted/$(GATE).spice
	$(DITTO) sweep $< --netlist $(BUILD)/rc/rung_ladder8.spice --limits $(LIMITS) --runs $(BUILD)/sweep/driven \
		--reference $(BUILD)/extracted/$(REFERENCE).spice --gate $(BUILD)/extracted/$(GATE).spice

# Run the gate bench on the extracted cells at the specification's corners and every corner of the gate study
GATE_STUDY := signoff/gate_study.toml
gate-study: views extractions
	@mkdir -p $(BUILD)/gate_study
	@for corner in tt ss_cold ff_hot $$(sed -n '/^\[\[corner\]\]/{n;s/^name = "\(.*\)"/\1/p}' $(GATE_STUDY)); do \
		echo "gate-study: $$corner"; \
		signoff sim $(GATE_STUDY) gate --corner $$corner --out $(BUILD)/gate_study/$$corner \
			> $(BUILD)/gate_study/$$corner.log 2>&1 || { cat $(BUILD)/gate_study/$$corner.log; exit 1; }; \
		grep '^gate ' $(BUILD)/gate_study/$$corner.log; \
	done

# Rank each net's wiring by the DNL it adds at the major carry, at every corner and on both extractions
WIRING_CORNERS := tt ss_cold ff_hot
WIRING_NETLISTS := magic:$(BUILD)/extracted/rung_ladder8.spice own:$(BUILD)/rc/rung_ladder8.spice
WIRING_TABLES := $(foreach n,$(WIRING_NETLISTS),$(foreach c,$(WIRING_CORNERS),$(BUILD)/wiring/$(firstword $(subst :, ,$(n)))/$(c).csv))

ladder-wiring: $(WIRING_TABLES)

$(BUILD)/wiring/magic/%.csv: $(BUILD)/sizing/rung_ladder8.json $(BUILD)/extracted/rung_ladder8.spice
	$(DITTO) wiring $< --netlist $(BUILD)/extracted/rung_ladder8.spice --limits $(LIMITS) \
		--corner $* --runs $(BUILD)/wiring/magic/$* -o $@

$(BUILD)/wiring/own/%.csv: $(BUILD)/sizing/rung_ladder8.json $(BUILD)/rc/rung_ladder8.spice
	$(DITTO) wiring $< --netlist $(BUILD)/rc/rung_ladder8.spice --limits $(LIMITS) \
		--corner $* --runs $(BUILD)/wiring/own/$* -o $@

# Model the INL profiles of the paper's Fig. 5
profiles: $(BUILD)/profiles/fig5_profiles.png

$(BUILD)/profiles/fig5_profiles.png: designs/paper_fig5.toml $(SOURCES)
	$(DITTO) profiles $< -o $(BUILD)/profiles

# Refit the kit's MOS models into the committed table
fit:
	$(DITTO) fit --limits $(LIMITS) --runs $(BUILD)/fit -o $(FIT)

# Refit the reference's single devices at the specification's corners and the crossings
reference-fit:
	$(DITTO) reference-fit designs/rung_ladder8.toml --corners $(STUDY_CONFIG) --runs $(BUILD)/reference_fit -o $(REFERENCE_FIT)

# Predict and sweep every candidate of the sizing study
study: designs/sizing_study.toml $(FIT) $(LIMITS) $(SOURCES)
	$(DITTO) study $< -o $(BUILD)/study

# Draw one candidate of each distinct unit of the study and sign off its drc, lvs and pex
study-layouts: designs/sizing_study.toml $(FIT) $(LIMITS) $(SOURCES)
	$(DITTO) study-layouts $< -o $(BUILD)/study_layouts

# Run the sign-off whole, show what stays open and repeat the verdict last
signoff: views extractions
	@mkdir -p $(BUILD)
	@signoff run signoff/rung_dac8.toml | tee $(SIGNOFF_LOG); status=$${PIPESTATUS[0]}; \
	echo; echo "Open items in signoff/pending:"; cat signoff/pending; \
	verdict=$$(grep -v '^[[:space:]]*$$' $(SIGNOFF_LOG) | tail -n 1); \
	if [[ "$$verdict" != SIGNOFF\ * ]]; then \
		echo "make signoff: signoff printed no verdict line (exit $$status)" >&2; \
		[ $$status -ne 0 ] || status=1; \
	else \
		echo; echo "$$verdict"; \
	fi; \
	exit $$status

pytest: views
	$(PYTHON) -m pytest -s tests

test: pytest
	$(MAKE) --no-print-directory kit-lvs
	$(MAKE) --no-print-directory resistors
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory profiles
	$(MAKE) --no-print-directory ladder-sweep
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
