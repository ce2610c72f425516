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

.PHONY: model-lib model-test eye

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

# Statistical eye and bathtub on the model at one corner
eye: $(MODEL_LIB) $(PYTHON_READY)
	@test -f $(PARAMS) || { echo "make eye: no parameter file $(PARAMS); give PARAMS= from a model bench run" >&2; exit 1; }
	python3 scripts/stateye.py --params $(PARAMS) --channel $(CH) --dir $(MODEL_BUILD)/eye_$(CH)_$(CORNER)
