# ditto-rung flow

SHELL := /bin/bash
PYTHON ?= python3
DITTO := $(PYTHON) -m ditto_rung.cli
BUILD := build
CELLS := rung_ladder8
SOURCES := $(wildcard ditto_rung/*.py)

SIZING := $(CELLS:%=$(BUILD)/sizing/%.json)
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
LAYOUTS := $(CELLS:%=$(BUILD)/gds/%.gds)
SIGNOFF_LOG := $(BUILD)/signoff.log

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

# Run the sign-off whole, show what stays open and repeat the verdict last
signoff: views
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
	$(MAKE) --no-print-directory signoff

clean:
	rm -rf $(BUILD)
