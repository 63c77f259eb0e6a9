# Osscar: build every view, run the typical channel, and sign off.

SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all venv rtl flow channel bench test unit signoff crossed curves clean

all: venv rtl flow channel

# PYTHON
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	@echo "== Python environment in $(VENV)"
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# LOGIC
rtl:
	$(MAKE) -C rtl

# routed quantizer and its power report
flow: build/flow/power.txt
build/flow/power.txt: rtl/quantizer.sv $(wildcard flow/*) benches/flow.py benches/logic_bench.py
	@echo "== routing the quantizer with the OpenROAD flow (about 5 minutes)"
	$(PYTHON) benches/flow.py --build

# LAYOUT
# Each drawn block, then Magic's extraction with its fingers merged, which the
# benches simulate. gds redraws every block, so a patched script always takes effect.
BLOCKS := ring transconductor mirror bias
GDS := $(BLOCKS:%=build/layout/%.gds)
EXTRACTED := $(BLOCKS:%=build/layout/%_extracted.spice)

.PHONY: gds layout
gds: venv
	@for block in $(BLOCKS); do echo "== drawing $$block"; $(PYTHON) layout/$$block.py || exit 1; done

layout: $(EXTRACTED)

.SECONDARY: $(GDS)

build/layout/%.gds: layout/%.py layout/draw.py | venv
	@echo "== drawing $*"
	$(PYTHON) layout/$*.py

build/layout/%_extracted.spice: build/layout/%.gds spice/%.sp layout/merge_fingers.py layout/extract.toml
	@echo "== extracting $* with Magic and merging its fingers"
	signoff extract layout/extract.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@ --schematic spice/$*.sp

# TRANSISTOR BENCHES
# One bench at one corner, while designing.
BENCH ?= channel
CORNER ?= typical
channel: venv rtl layout
	@echo "== whole channel at typical (about 30 minutes)"
	signoff sim signoff/osscar.toml channel --corner typical

bench: venv rtl layout
	signoff sim signoff/osscar.toml $(BENCH) --corner $(CORNER)

# SIGN-OFF
unit: venv
	$(PYTHON) -m pytest -q tests

# The flow bench builds the routed logic itself, beside the transistor benches.
# The configurations run side by side, each with its own log, printed in turn.
signoff: venv rtl layout
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( signoff run $$config > build/logs/signoff_$$name.log 2>&1; result=$$?; \
	    times > build/logs/cpu_$$name.txt; exit $$result ) & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/signoff_$$(basename $$config .toml).log; done; \
	for config in $(CONFIGS); do name=$$(basename $$config .toml); \
	  echo "CPU time of signoff/$$name.toml: $$(awk -f .ci/cpu_minutes.awk build/logs/cpu_$$name.txt) minutes"; \
	done; \
	exit $$status

# CROSSED CORNERS
# Each block's shortest bench at the crossings of the specification's ranges, outside CI.
CROSSED_BENCHES := ring_edges front_end_noise startup bias_startup loop_gain rest_frequency input_node
CROSSED_CORNERS := slow_cold_high fast_hot_low slow_mos_fast_passives fast_mos_slow_passives
crossed: venv rtl layout
	@for bench in $(CROSSED_BENCHES); do for corner in $(CROSSED_CORNERS); do \
	  signoff sim tests/cases/crossed_corners.toml $$bench --corner $$corner \
	    --out build/signoff/crossed_$${bench}_$$corner || exit 1; \
	done; done

# DATASHEET CURVES
# Typical runs of the benches behind the datasheet's curves, outside CI, then the
# PNGs in doc/. Linearity runs without its mismatch samples, since the curve is a
# typical part's, and the noise curve is the hot run, the noisier of the two.
# signoff sim exits non-zero when a row is missed, as the noise rows are, so its
# status is ignored here. Every run empties its folder first, so a failed run
# leaves no figures behind and the plot step stops on it.
curves: venv rtl layout
	-signoff sim signoff/osscar.toml linearity --corner typical --samples 0 --out build/signoff/curves_linearity
	-signoff sim signoff/osscar.toml front_end_noise --corner typical --out build/signoff/curves_noise
	-signoff sim signoff/osscar.toml model --corner typical --out build/signoff/curves_model
	-signoff sim tests/cases/curves.toml freq_code_sweep --corner typical --out build/signoff/curves_sweep
	$(PYTHON) doc/plot_curves.py --linearity build/signoff/curves_linearity/spec/linearity/typical \
	  --sweep build/signoff/curves_sweep/spec/freq_code_sweep/typical \
	  --noise build/signoff/curves_noise/spec/front_end_noise/typical_temp_85 \
	  --model build/signoff/curves_model/spec/model/typical

test: unit signoff

clean:
	rm -rf build
