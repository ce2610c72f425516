# jerphi receiver slice

CORNER ?= tt
CONFIG := signoff/jerphi.toml
SIM := signoff sim $(CONFIG)
VENV := build/venv
PYTHON_READY := $(VENV)/ready
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PDK_ROOT ?= /opt/pdk

.PHONY: all build channel-check test lane pi pi-inl pi-shift pad ctle slicer deser retime channel signoff spec-rows eye ibis ami-check layout clean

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
	$(SIM) lane --corner $(CORNER) --out $(LANE_RUN)

# Interpolator: all codes, then forced UP and DN runs across window shifts
pi: pi-inl pi-shift

# Mismatch samples run where their rows have them, at tt
SAMPLES = $(if $(filter tt,$(CORNER)),,--samples 0)

pi-inl: $(PYTHON_READY)
	$(SIM) pi_inl --corner $(CORNER) $(SAMPLES) --out build/signoff/pi_inl_$(CORNER)

pi-shift: $(PYTHON_READY)
	$(SIM) pi_shift --corner $(CORNER) $(SAMPLES) --out build/signoff/pi_shift_$(CORNER)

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

# Datasheet table of every row, from the run folders of a whole sign-off; LABEL names the run
spec-rows:
	@test -n "$(LABEL)" || { echo "make spec-rows: give LABEL=, the run that made build/signoff" >&2; exit 1; }
	python3 scripts/spec_rows.py --run build/signoff --config $(CONFIG) signoff/pi_blend.toml \
	    --pending signoff/pending --label "$(LABEL)" --out doc/spec_rows.rst

include rtl/logic.mk

# IBIS-AMI kit in build/ibis from the pad bench and the model's parameter files at tt, ss and ff
ibis: model-lib ibis-pad $(PYTHON_READY) $(foreach corner,$(IBIS_CORNERS),$(MODEL_BUILD)/params_$(corner).txt)
	python3 model/ibis.py $(foreach corner,$(IBIS_CORNERS),--pad $(corner)=$(IBIS_PAD_RUN)/spec/pad/$(corner)/run.log \
	    --params $(corner)=$(MODEL_BUILD)/params_$(corner).txt) \
	    --library $(MODEL_LIB) --corners signoff/jerphi.limits.toml --out $(IBIS_DIR)

clean:
	rm -rf build

include model/model.mk
include layout/layout.mk
include flow/flow.mk
