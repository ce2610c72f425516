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
PLOT ?= $(EYE_DIR)/bathtub.png

.PHONY: model-lib model-test eye ami-check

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

# Statistical eye and bathtub on the model at one corner; CH is board14 or a four-port Touchstone
eye: $(MODEL_LIB) $(PYTHON_READY)
	@test -f $(PARAMS) || { echo "make eye: no parameter file $(PARAMS); give PARAMS= from a model bench run" >&2; exit 1; }
	@mkdir -p $(dir $(PLOT))
	python3 scripts/stateye.py --params $(PARAMS) --channel $(CH) --dir $(EYE_DIR) \
	    --plot $(PLOT) --label "make eye CH=$(CH) CORNER=$(CORNER) PARAMS=$(PARAMS) PLOT=$(PLOT)"

# The library through pyibis-ami on board14, sampled half a UI after each clock time
ami-check: $(MODEL_LIB) $(PYTHON_READY)
	@test -f $(PARAMS) || { echo "make ami-check: no parameter file $(PARAMS); give PARAMS= from a model bench run" >&2; exit 1; }
	python3 scripts/ami_check.py --params $(PARAMS) --dir $(MODEL_BUILD)/ami_check_$(CORNER)
