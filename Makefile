# jerphi receiver slice

CORNER ?= tt
CONFIG := signoff/jerphi.toml
SIM := signoff sim $(CONFIG)
VENV := build/venv
PYTHON_READY := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all build channel-check test lane pi pi-inl pi-shift pad ctle slicer deser retime channel signoff eye ibis ami-check layout clean

all: build test

# Python environment for the benches and tests
$(PYTHON_READY): requirements.txt
	python3 -m venv --system-site-packages $(VENV)
	$(VENV)/bin/python3 -m pip install -q -r requirements.txt
	touch $@

# Generated views
build: channel-check logic-build

# The committed channel netlist must equal the generator's output
channel-check: $(PYTHON_READY)
	python3 scripts/channel.py --no-plot
	git diff --exit-code -- channel/board14.spice

channel: $(PYTHON_READY)
	python3 scripts/channel.py

# Unit tests of the project's own measurements
test: $(PYTHON_READY) logic-test
	python3 -m pytest -q tests

# Transistor lane through pads and channel
lane: $(PYTHON_READY) model-lib logic-bench
	$(SIM) lane --corner $(CORNER)

# Interpolator: all codes, then forced UP and DN runs across window shifts
pi: pi-inl pi-shift

pi-inl: $(PYTHON_READY)
	$(SIM) pi_inl --corner $(CORNER)

pi-shift: $(PYTHON_READY)
	$(SIM) pi_shift --corner $(CORNER)

# Block benches
pad:
	$(SIM) pad --corner $(CORNER)

ctle:
	$(SIM) ctle --corner $(CORNER)

slicer:
	$(SIM) slicer --corner $(CORNER)

deser retime:
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# Whole sign-off, as CI runs it
signoff: $(PYTHON_READY)
	signoff run $(CONFIG)

include rtl/logic.mk

ibis:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build

include model/model.mk
include layout/layout.mk
include flow/flow.mk
