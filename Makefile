# ============================================================================
# Makefile  Build, benches and checks of the column channel
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/column.toml
CORNER  ?= typical

BUILD   := build
VVP     := $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/sequencer_window.vvp

.PHONY: all rtl sizing test convert technique signoff pending check clean

all: rtl

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rtl: $(VVP)

# The benches convert a 256-code window in a 470-cycle line.
$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/sequencer_window.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Psequencer.COUNT_LENGTH=256 -Psequencer.LINE_LENGTH=470 -o $@ $<

sizing:
	$(PYTHON) sizing/generate.py

# ----------------------------------------------------------------------------
# Own tests
# ----------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

convert: rtl
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)

technique: rtl
	$(PYTHON) -m model.technique --corner $(CORNER)

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

signoff: rtl
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

check: test signoff pending

clean:
	rm -rf $(BUILD)
