# IBIS-AMI model library, its tests and the statistical eye

MODEL_BUILD := build/model
MODEL_LIB := $(MODEL_BUILD)/libjerphi_ami.so
MODEL_TEST := $(MODEL_BUILD)/test_model
CDR_SOURCE ?= model/cdr.cpp
MODEL_NAMES := params ctle receiver channel frontend ami ami_tree
MODEL_HEADERS := $(wildcard model/*.h)
MODEL_OBJECTS := $(patsubst %,$(MODEL_BUILD)/%.o,$(MODEL_NAMES)) $(MODEL_BUILD)/cdr.o
MODEL_CXX ?= g++
MODEL_CXXFLAGS := -O2 -std=c++17 -fPIC -Wall -Wextra -Imodel
CH ?= board14
PARAMS ?= $(MODEL_BUILD)/params_$(CORNER).txt
EYE_DIR = $(MODEL_BUILD)/eye_$(notdir $(basename $(CH)))_$(CORNER)
PLOT ?= $(EYE_DIR)/eye.png
LANE_RUN = build/signoff/lane_$(CORNER)
LANE_DIR ?= $(LANE_RUN)/spec/lane/$(CORNER)
MODEL_RUN = build/signoff/model_$(CORNER)
TRAIN_DIR = $(MODEL_BUILD)/training_$(CORNER)
TRAIN_PLOT ?= $(TRAIN_DIR)/training.png

IBIS_DIR := build/ibis
IBIS_CORNERS := tt ss ff
IBIS_PAD_RUN := build/signoff/ibis_pad

.PHONY: model-lib model-test model eye ami-check training ibis-pad

build: model-lib
test: model-test

model-lib: $(MODEL_LIB)

$(MODEL_BUILD)/%.o: model/%.cpp $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_BUILD)/cdr.o: $(CDR_SOURCE) $(MODEL_HEADERS)
	@mkdir -p $(MODEL_BUILD)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -c $< -o $@

$(MODEL_LIB): $(MODEL_OBJECTS)
	$(MODEL_CXX) -shared -o $@ $^

$(MODEL_TEST): model/test_model.cpp $(MODEL_OBJECTS)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -o $@ $^

# C++ tests of the library, run from the root so that they find tests/cases
model-test: $(MODEL_TEST) $(MODEL_LIB)
	$(MODEL_TEST)

# Model bench at one corner; its parameter file is kept for eye, ami-check and training
model: $(MODEL_LIB) $(PYTHON_READY) logic-bench
	$(SIM) model --corner $(CORNER) --samples 0 --out $(MODEL_RUN)
	@mkdir -p $(MODEL_BUILD)
	cp $(MODEL_RUN)/spec/model/$(CORNER)/model_params.txt $(MODEL_BUILD)/params_$(CORNER).txt

# Parameter file of one corner, from its model bench run when it is missing
$(MODEL_BUILD)/params_%.txt:
	@echo "make: no $@, running the model bench at $* first (about 17 CPU minutes)"
	$(MAKE) model CORNER=$*

# Lane run of one corner when it is missing; a missed row still leaves its waveforms
$(LANE_DIR)/lane_slicer.txt:
	@echo "make: no lane run in $(LANE_DIR), running make lane CORNER=$(CORNER) first (about an hour)"
	$(MAKE) lane CORNER=$(CORNER) || test -f $@

# Statistical eye and bathtub on the model at one corner; CH is board14 or a four-port Touchstone
eye: $(MODEL_LIB) $(PYTHON_READY) $(PARAMS)
	@mkdir -p $(dir $(PLOT))
	python3 scripts/stateye.py --params $(PARAMS) --channel $(CH) --dir $(EYE_DIR) --plot $(PLOT) --eye-plot \
	    --label "make eye CH=$(CH) CORNER=$(CORNER) PARAMS=$(PARAMS) PLOT=$(PLOT)"

# The library through pyibis-ami on board14, sampled half a UI after each clock time, and its eye
# beside the transistor lane's for the same bits
ami-check: $(MODEL_LIB) $(PYTHON_READY) $(PARAMS) $(LANE_DIR)/lane_slicer.txt
	python3 scripts/ami_check.py --params $(PARAMS) --dir $(MODEL_BUILD)/ami_check_$(CORNER) --lane $(LANE_DIR)

# Training trace of the logic on the model in the lane's timing, from each of codes 0, 8, 16 and 24
training: $(MODEL_LIB) $(PYTHON_READY) logic-bench $(PARAMS)
	@mkdir -p $(dir $(TRAIN_PLOT)) $(TRAIN_DIR)
	python3 scripts/model_channel.py --params $(PARAMS) --run-dir $(TRAIN_DIR)/channel -o $(TRAIN_DIR)/impulse.txt
	python3 scripts/model_train.py --params $(PARAMS) --impulse $(TRAIN_DIR)/impulse.txt --dir $(TRAIN_DIR) \
	    --plot $(TRAIN_PLOT) --label "make training CORNER=$(CORNER) PARAMS=$(PARAMS) TRAIN_PLOT=$(TRAIN_PLOT)"

# Pad bench at the kit's corners, for its termination and C_comp
ibis-pad: $(PYTHON_READY)
	$(SIM) pad --corner tt,ss,ff --samples 0 -j 2 --out $(IBIS_PAD_RUN)
