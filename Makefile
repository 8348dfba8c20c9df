# ditto-rung flow

PYTHON ?= python3
DITTO := $(PYTHON) -m ditto_rung.cli
BUILD := build
CELLS := rung_ladder8
SOURCES := $(wildcard ditto_rung/*.py)

SIZING := $(CELLS:%=$(BUILD)/sizing/%.json)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)

.PHONY: all views sizing netlists layouts signoff pytest test clean
.DELETE_ON_ERROR:

all: signoff

views: netlists layouts
sizing: $(SIZING)
netlists: $(NETLISTS)
layouts: $(LAYOUTS)

# Size each cell from its design file
$(BUILD)/sizing/%.json: designs/%.toml $(SOURCES)
	$(DITTO) size $< -o $@

# Write each schematic netlist
$(BUILD)/netlist/%.spice: $(BUILD)/sizing/%.json $(SOURCES)
	$(DITTO) netlist $< -o $@

# Draw each layout in KLayout
$(BUILD)/gds/%.gds: $(BUILD)/sizing/%.json $(SOURCES)
	$(DITTO) layout $< -o $@

# Run the sign-off whole and show what stays open
signoff: views
	@status=0; signoff run signoff/rung_dac8.toml || status=$$?; \
	echo; echo "Open items in signoff/pending:"; cat signoff/pending; exit $$status

pytest: views
	$(PYTHON) -m pytest -s tests

test: pytest
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
