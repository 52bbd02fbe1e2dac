SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main test unit logic flow layout signoff model two-tone gain-settle start-after-en plots datasheet-table layout-plot flow-plot crossings tied-ramps pad-range pairs clean

all: main

main: rtl layout
	$(SIGNOFF) sim signoff/lna.toml main --corner tt

test: rtl unit logic layout signoff

unit:
	$(PYTHON) -m pytest -q tests

logic: rtl
	bash tests/logic/run.sh

flow:
	bash flow/run.sh

# drawn blocks, one klayout.db script each on the shared primitives of layout/sky130_draw.py, and their lef abstracts
BLOCKS := lna_core lna_stage1 lna_dac
layout: $(BLOCKS:%=build/gds/%.gds) $(BLOCKS:%=build/lef/%.lef)

build/gds/%.gds: layout/%.py layout/sky130_draw.py
	$(LAYOUT_PYTHON) layout/$*.py $@

build/lef/%.lef: build/gds/%.gds layout/lef.py
	$(LAYOUT_PYTHON) layout/lef.py $* $< $@

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

crossings: rtl layout
	@mkdir -p build/crossings
	bash crossings/run.sh

JOBS ?= 2
tied-ramps: rtl layout
	$(SIGNOFF) sim crossings/lna.toml calibration_tied -j $(JOBS) --out build/tied_ramps

# lg that centres the input match for 100 to 300 ff of pad, and the rf rows with it, outside ci
pad-range: rtl layout
	$(PYTHON) crossings/pad_range.py build/pad_range

# behavioural model against the transistors, one corner
MODEL_CORNER ?= tt
model: rtl layout
	$(SIGNOFF) sim signoff/lna.toml model --corner $(MODEL_CORNER)

# sigma of each bias pair and calibration term, outside ci, on the schematics, whose device names the deck reads
CORNER ?= ff_cold
SAMPLES ?= 20
pairs: rtl layout
	$(SIGNOFF) sim signoff/lna.toml pairs --corner $(CORNER) --samples $(SAMPLES) --schematic -j 2

# low-gain intercept of the transistors from a two-tone transient, beside the model's, outside ci
TWO_TONE_LOG := build/two_tone/spec/two_tone/tt/post.log
MODEL_LOG := build/two_tone_model/spec/model/tt/command.log
two-tone: rtl layout
	$(SIGNOFF) sim signoff/lna.toml two_tone --corner tt --out build/two_tone
	@grep -E '^(p_in|iip3|gain|im3|fund|floor)' $(TWO_TONE_LOG)
	$(SIGNOFF) sim signoff/lna.toml model --corner tt --out build/two_tone_model
	$(PYTHON) benches/twotone.py compare $(TWO_TONE_LOG) $(MODEL_LOG)

# gain through a change of the gain pins while a tone is amplified, outside ci
GAIN_CORNERS ?= tt
gain-settle: layout
	$(SIGNOFF) sim signoff/lna.toml gain_settle --corner $(GAIN_CORNERS) -j 5 --out build/gain_settle

# vcas and the replica after en on the 0.1 us ramp, outside ci
start-after-en: layout
	$(SIGNOFF) sim signoff/lna.toml start_after_en --corner ss_cold,ss_hot -j 2 --out build/start_after_en

# datasheet plots and table, from the last signoff run of each configuration
plots:
	$(PYTHON) doc/plots.py build/signoff/lna/spec doc

datasheet-table:
	$(PYTHON) doc/datasheet_table.py doc/datasheet_table.rst \
	  signoff/lna.toml build/signoff/lna/spec signoff/lna_stage1.toml build/signoff/lna_stage1/spec \
	  signoff/lna_core.toml build/signoff/lna_core/spec signoff/lna_dac.toml build/signoff/lna_dac/spec

layout-plot: layout
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/lna_core.gds doc/lna_core_layout.png
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/lna_stage1.gds doc/lna_stage1_layout.png 600
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/lna_dac.gds doc/lna_dac_layout.png 600

flow-plot: flow
	$(LAYOUT_PYTHON) doc/layout_plot.py build/flow/results/sky130hd/lna_ctrl/base/6_final.gds doc/lna_ctrl_layout.png 600

clean:
	rm -rf build

include rtl/rtl.mk
