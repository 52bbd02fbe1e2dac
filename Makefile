SIGNOFF ?= signoff
PYTHON ?= /usr/bin/python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main test unit logic layout signoff plots layout-plot crossings tied-ramps pairs two-tone clean

all: main

main: rtl
	$(SIGNOFF) sim signoff/lna.toml main --corner tt

test: rtl unit logic layout signoff

unit:
	$(PYTHON) -m pytest -q tests

logic: rtl
	bash tests/logic/run.sh

layout: build/gds/lna_core.gds

build/gds/lna_core.gds: layout/lna_core.py
	$(LAYOUT_PYTHON) layout/lna_core.py $@

signoff: rtl layout
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

crossings: rtl layout
	@mkdir -p build/crossings
	bash crossings/run.sh

tied-ramps: rtl layout
	$(SIGNOFF) sim crossings/lna.toml calibration_tied -j 2 --out build/tied_ramps

# sigma of each bias pair and calibration term, outside ci
CORNER ?= ff_cold
SAMPLES ?= 20
pairs:
	$(SIGNOFF) sim signoff/lna.toml pairs --corner $(CORNER) --samples $(SAMPLES) -j 2

# low-gain intercept of the transistors from a two-tone transient, beside the model's, outside ci
TWO_TONE_LOG := build/two_tone/spec/two_tone/tt/post.log
MODEL_LOG := build/two_tone_model/spec/model/tt/command.log
two-tone: layout
	$(SIGNOFF) sim signoff/lna.toml two_tone --corner tt --out build/two_tone
	@grep -E '^(p_in|iip3|gain|im3|fund|floor)' $(TWO_TONE_LOG)
	@grep -q '^name = "model"$$' signoff/lna.toml || \
	  { echo "two-tone: signoff/lna.toml has no model bench, so the model's iip3_lg_dbm can't be set beside it" >&2; exit 1; }
	$(SIGNOFF) sim signoff/lna.toml model --corner tt --out build/two_tone_model
	$(PYTHON) benches/twotone.py compare $(TWO_TONE_LOG) $(MODEL_LOG)

plots:
	$(PYTHON) doc/plots.py build/signoff/lna/spec/sparam/tt doc/sparam_tt.png

layout-plot: layout
	$(LAYOUT_PYTHON) doc/layout_plot.py build/gds/lna_core.gds doc/lna_core_layout.png

clean:
	rm -rf build

include rtl/rtl.mk
