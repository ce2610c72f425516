# Logic: lint, parse, C++ loop copy, benches and their tests

LOGIC_RTL := rtl/reset_sync.sv rtl/bbpd_vote.sv rtl/loop_filter.sv rtl/pi_mapper.sv rtl/cdr_core.sv \
             rtl/deser2.sv rtl/prbs_checker.sv rtl/sequencer.sv rtl/regs.sv rtl/rx_logic.sv
LOGIC_CORE_RTL := rtl/bbpd_vote.sv rtl/loop_filter.sv rtl/pi_mapper.sv rtl/cdr_core.sv
LOGIC_BUILD := build/logic
LOGIC_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Imodel -Ibenches/logic
MODEL_DIR ?= model
MODEL_FRONTEND := $(filter-out $(MODEL_DIR)/ami%.cpp $(MODEL_DIR)/test%.cpp $(MODEL_DIR)/cdr.cpp,$(wildcard $(MODEL_DIR)/*.cpp))
LOGIC_BENCH_CPP := benches/logic/logic_bench.cpp benches/logic/frontend_dpi.cpp benches/logic/measure.cpp
VERILATOR_BUILD := verilator --cc --exe --build -j 1 -Wall --assert

.PHONY: logic-build logic-lint logic-parse logic-bench logic-test logic-run

logic-build: logic-lint logic-parse logic-bench

# Verilator lint of the whole logic, no waivers
logic-lint:
	verilator --lint-only -Wall --top-module rx_logic $(LOGIC_RTL)

# The same sources through Yosys's SystemVerilog front end
logic-parse:
	yosys -q -p "read_slang $(LOGIC_RTL) --top rx_logic; hierarchy -check -top rx_logic"

logic-bench: $(LOGIC_BUILD)/bench/logic_bench

$(LOGIC_BUILD)/bench/logic_bench: $(LOGIC_RTL) benches/logic/tb_logic.sv $(LOGIC_BENCH_CPP) benches/logic/*.h \
                                  model/cdr.cpp model/cdr.h $(MODEL_FRONTEND) $(wildcard $(MODEL_DIR)/*.h)
	@test -n "$(MODEL_FRONTEND)" || { echo "logic-bench: the model's front end is missing from $(MODEL_DIR)" >&2; exit 1; }
	@mkdir -p $(LOGIC_BUILD)
	$(VERILATOR_BUILD) --top-module tb_logic -Mdir $(LOGIC_BUILD)/bench -o logic_bench \
	    -CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model -I$(abspath $(MODEL_DIR)) -I$(CURDIR)/benches/logic" \
	    benches/logic/tb_logic.sv $(LOGIC_RTL) $(LOGIC_BENCH_CPP) model/cdr.cpp $(MODEL_FRONTEND) > $(LOGIC_BUILD)/bench.log
	@echo "logic-bench: built $@"

# The bench as signoff runs it
logic-run:
	tclsh benches/logic/logic.tcl

# RTL against the C++ copy on a recorded stream
$(LOGIC_BUILD)/compare/cdr_compare: $(LOGIC_CORE_RTL) benches/logic/cdr_compare.cpp model/cdr.cpp model/cdr.h
	@mkdir -p $(LOGIC_BUILD)
	$(VERILATOR_BUILD) --top-module cdr_core -Mdir $(LOGIC_BUILD)/compare -o cdr_compare \
	    -CFLAGS "-std=c++17 -O2 -I$(CURDIR)/model" \
	    $(LOGIC_CORE_RTL) benches/logic/cdr_compare.cpp model/cdr.cpp > $(LOGIC_BUILD)/compare.log

$(LOGIC_BUILD)/record_stream: benches/logic/record_stream.cpp model/cdr.cpp model/cdr.h
	@mkdir -p $(LOGIC_BUILD)
	$(CXX) $(LOGIC_CXXFLAGS) benches/logic/record_stream.cpp model/cdr.cpp -o $@

$(LOGIC_BUILD)/test_cdr: tests/logic/test_cdr.cpp model/cdr.cpp model/cdr.h
	@mkdir -p $(LOGIC_BUILD)
	$(CXX) $(LOGIC_CXXFLAGS) tests/logic/test_cdr.cpp model/cdr.cpp -o $@

$(LOGIC_BUILD)/test_measure: tests/logic/test_measure.cpp benches/logic/measure.cpp benches/logic/measure.h
	@mkdir -p $(LOGIC_BUILD)
	$(CXX) $(LOGIC_CXXFLAGS) tests/logic/test_measure.cpp benches/logic/measure.cpp -o $@

logic-test: $(LOGIC_BUILD)/test_cdr $(LOGIC_BUILD)/test_measure $(LOGIC_BUILD)/record_stream $(LOGIC_BUILD)/compare/cdr_compare \
            logic-bench
	$(LOGIC_BUILD)/test_cdr
	$(LOGIC_BUILD)/test_measure
	$(LOGIC_BUILD)/record_stream 120000 $(LOGIC_BUILD)/stream.txt
	$(LOGIC_BUILD)/compare/cdr_compare $(LOGIC_BUILD)/stream.txt 100000
	tclsh tests/logic/test_bench_inputs.tcl

