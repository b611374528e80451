# ============================================================================
# Makefile  Build, benches and checks of the column channel
# ============================================================================

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/column.toml
CORNER  ?= typical

BUILD   := build
VVP     := $(BUILD)/rtl/sequencer.vvp $(BUILD)/rtl/sequencer_window.vvp
DRAWN   := column_amp sample_hold comparator
GDS     := $(DRAWN:%=$(BUILD)/gds/%.gds)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# The kit's PCell library writes its via code to one fixed file in /tmp, so
# two drawings at once (two planted faults built side by side) break each
# other. Every drawing takes the same lock.
KLAYOUT := flock /tmp/sg13g2_pcells.lock env KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz -r

CROSSING_BENCHES := settle hold_settle loop autozero noise ramp_gain switches mismatch_dark
CROSSING_CORNERS := ss_hot,ff_hot_low,ff_cold,ss_passive_bcs,ff_passive_wcs

.PHONY: all rtl layout pictures plots flow sizing area test convert gains technique crossings full-line signoff pending check clean

all: rtl layout

# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

rtl: $(VVP)

# The benches convert a 192-code window in a 406-cycle line.
$(BUILD)/rtl/sequencer.vvp: rtl/sequencer.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

$(BUILD)/rtl/sequencer_window.vvp: rtl/sequencer.sv Makefile
	mkdir -p $(dir $@)
	iverilog -g2012 -Psequencer.COUNT_LENGTH=192 -Psequencer.LINE_LENGTH=406 -o $@ $<

layout: $(GDS)

$(BUILD)/gds/%.gds: layout/%.py layout/common.py
	mkdir -p $(dir $@)
	$(KLAYOUT) $<

pictures: layout
	$(KLAYOUT) doc/layout_pictures.py

# The datasheet's plots, from the model bench's folders of the last signoff run
MODEL_RUNS := $(foreach corner,typical slow fast,$(BUILD)/signoff/column/spec/model/$(corner))

plots:
	$(PYTHON) doc/plots.py $(MODEL_RUNS)

sizing:
	$(PYTHON) sizing/generate.py

# Estimated area of the blocks not drawn yet
area:
	$(PYTHON) doc/area.py circuit/column_bias.sp column_bias
	$(PYTHON) doc/area.py circuit/column_sink.sp column_sink

# ----------------------------------------------------------------------------
# Own tests
# ----------------------------------------------------------------------------

test: rtl
	$(PYTHON) -m pytest -q tests
	bash tests/logic/run.sh --strict

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

# The channel's benches simulate the drawn core from build/gds.
convert: rtl layout
	$(SIGNOFF) sim $(CONFIG) convert --corner $(CORNER)

# Outside CI: gains 1, 2 and 4 and the gain-2 line that takes the column near
# 1 V, each at every corner, results under build/gains for the datasheet. CI
# holds gain 1 at every corner, gains 2 and 4 at typical and the gain-2 line
# at slow.
gains: rtl layout
	$(SIGNOFF) sim $(CONFIG) convert_gain1 convert_gain2 convert_gain4 convert_gain2_low_column \
	    --corner typical,slow,fast -j 8 --out $(BUILD)/gains

# The sequencer through the stock OpenROAD flow, results under build/flow
flow:
	bash flow/run.sh

technique: rtl
	$(PYTHON) -m bench.technique --corner $(CORNER)

# Outside CI: the range crossings and one full 1024-code line, each with its
# results kept under build/ for the datasheet.
crossings: rtl layout
	$(SIGNOFF) sim bench/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSING_CORNERS) \
	    --at vdd_pixel=3.0,3.6 --samples 0 -j 8 --out $(BUILD)/crossings

full-line: rtl layout
	$(SIGNOFF) sim $(CONFIG) convert full_line trip_drift --corner fast -j 3 --out $(BUILD)/full_line

# ----------------------------------------------------------------------------
# Sign-off
# ----------------------------------------------------------------------------

# Every configuration runs, and the target fails if any of them failed.
signoff: rtl layout
	@failed=0; for config in $(CONFIGS); do \
	    $(SIGNOFF) run $$config || failed=1; \
	done; exit $$failed

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

check: test signoff pending

clean:
	rm -rf $(BUILD)
