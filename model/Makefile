BUILD ?= ../build/model
RTL ?= ../rtl
RTL_SOURCES ?= $(addprefix $(RTL)/,$(shell $(MAKE) -s --no-print-directory -C $(RTL) sources))
CASE ?= $(BUILD)/cases/typ

VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra
LOGIC_DIR = $(BUILD)/logic
LOGIC_LIBS = $(LOGIC_DIR)/Vrx_logic__ALL.a $(LOGIC_DIR)/libverilated.a

ANALOG = inputs ctle line ring phase_noise ring_variants estimate eye history
LINK = logic link runs
ANALOG_OBJECTS = $(ANALOG:%=$(BUILD)/%.o)
LINK_OBJECTS = $(LINK:%=$(BUILD)/%.o)

.PHONY: all test run bench cases clean

all: $(BUILD)/gauro_model $(BUILD)/logic_bench

$(LOGIC_LIBS) &: $(RTL_SOURCES) | $(BUILD)
	@test -n "$(RTL_SOURCES)" || (echo "model: no rtl sources from 'make -C $(RTL) sources'" >&2; exit 1)
	rm -rf $(LOGIC_DIR)
	verilator --cc --build -O2 -j 1 --top-module rx_logic --Mdir $(LOGIC_DIR) \
	  -CFLAGS "-O2 -std=c++17" -Wno-fatal $(RTL_SOURCES) > $(BUILD)/verilator.log 2>&1 \
	  || (tail -30 $(BUILD)/verilator.log >&2; exit 1)

$(BUILD)/%.o: %.cpp $(wildcard *.hpp) | $(BUILD)
	$(CXX) $(CXXFLAGS) -c $< -o $@

$(BUILD)/logic.o: logic.cpp logic.hpp $(LOGIC_LIBS)
	$(CXX) $(CXXFLAGS) -isystem $(LOGIC_DIR) -isystem $(VERILATOR_ROOT)/include -c $< -o $@

$(BUILD)/gauro_model: $(BUILD)/main.o $(LINK_OBJECTS) $(ANALOG_OBJECTS) $(LOGIC_LIBS)
	$(CXX) $(CXXFLAGS) $^ -pthread -latomic -o $@

$(BUILD)/logic_bench: $(BUILD)/logic_bench.o $(LINK_OBJECTS) $(ANALOG_OBJECTS) $(LOGIC_LIBS)
	$(CXX) $(CXXFLAGS) $^ -pthread -latomic -o $@

$(BUILD)/model_test: $(BUILD)/test_model.o $(ANALOG_OBJECTS)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD):
	mkdir -p $@

cases: $(CASE)/blocks.txt

$(CASE)/blocks.txt: ../tests/cases/model/make_inputs.py
	python3 $< $(CASE)

test: $(BUILD)/model_test cases
	$(BUILD)/model_test $(dir $(CASE))

run: $(BUILD)/gauro_model cases
	$(BUILD)/gauro_model $(CASE) --out $(BUILD)/run

bench: $(BUILD)/logic_bench cases
	$(BUILD)/logic_bench $(CASE)

clean:
	rm -rf $(BUILD)
