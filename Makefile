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

.PHONY: all venv rtl flow channel bench test unit signoff clean

all: venv rtl flow channel

# PYTHON
venv: $(VENV)/.done
$(VENV)/.done: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

# LOGIC
rtl:
	$(MAKE) -C rtl

# routed quantizer and its power report
flow: build/flow/power.txt
build/flow/power.txt: rtl/quantizer.sv $(wildcard flow/*) benches/flow.py benches/logic_bench.py
	$(PYTHON) benches/flow.py --build

# TRANSISTOR BENCHES
# One bench at one corner, while designing.
BENCH ?= channel
CORNER ?= typical
channel: venv rtl
	signoff sim signoff/osscar.toml channel --corner typical

bench: venv rtl
	signoff sim signoff/osscar.toml $(BENCH) --corner $(CORNER)

# SIGN-OFF
unit: venv
	$(PYTHON) -m pytest -q tests

# The flow bench builds the routed logic itself, beside the transistor benches.
signoff: venv rtl
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build
