# jerphi receiver slice

CORNER ?= tt
CONFIG := signoff/jerphi.toml
SIM := signoff sim $(CONFIG)

.PHONY: all build test lane pi pi-inl pi-shift pad ctle slicer deser retime channel signoff eye ibis ami-check layout clean

all: build test

# Generated views
build: channel-check

channel-check:
	python3 scripts/channel.py --check

channel:
	python3 scripts/channel.py

# Unit tests of the project's own measurements
test:
	python3 -m pytest -q tests

# Transistor lane through pads and channel
lane:
	$(SIM) lane --corner $(CORNER)

# Interpolator: all codes, then forced UP and DN runs across window shifts
pi: pi-inl pi-shift

pi-inl:
	$(SIM) pi_inl --corner $(CORNER)

pi-shift:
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
signoff:
	signoff run $(CONFIG)

eye ibis ami-check layout:
	@echo "make $@: not built yet, see signoff/pending" >&2
	@exit 1

clean:
	rm -rf build
