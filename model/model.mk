# LOOP MODEL AND TESTS

MODEL_CXX ?= g++
VERILATOR ?= verilator
MODEL_BUILD := build/model
MODEL_BIN := build/bin/flebo-model
MODEL_TEST_BIN := $(MODEL_BUILD)/model-test
MODEL_VERILATED := $(MODEL_BUILD)/verilated
MODEL_VERILATOR_ROOT = $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
MODEL_RTL := $(wildcard rtl/*.sv)
# cosim.h of the ngspice that runs the decks, for the d_cosim libraries of the loop bench
MODEL_COSIM_INCLUDE = $(abspath $(dir $(shell which ngspice))/../share/ngspice/scripts/src)

MODEL_CXXFLAGS = -std=c++17 -O2 -Wall -Wextra -Werror -Imodel -Isrc/measure -I$(MODEL_VERILATED) \
	-isystem $(MODEL_VERILATOR_ROOT)/include -isystem $(MODEL_VERILATOR_ROOT)/include/vltstd \
	-isystem $(MODEL_COSIM_INCLUDE)

MODEL_SOURCES := model/parameters.cpp model/dco.cpp model/logic.cpp model/loop.cpp model/response.cpp \
	model/spectrum.cpp model/runs.cpp model/logic_bench.cpp model/preset.cpp
MODEL_OBJECTS := $(MODEL_SOURCES:%.cpp=$(MODEL_BUILD)/%.o)
MODEL_MAIN_OBJECT := $(MODEL_BUILD)/model/main.o
MODEL_TEST_OBJECTS := $(MODEL_BUILD)/tests/model/test_model.o
MODEL_TEST_LIBRARY := $(MODEL_BUILD)/fixed_cosim.so
MODEL_MEASURE_OBJECTS := $(MEASURE_BUILD)/src/measure/measure.o $(MEASURE_BUILD)/src/measure/spur.o \
	$(MEASURE_BUILD)/src/measure/waveform.o
MODEL_LIBRARIES := $(MODEL_VERILATED)/libVflebo_ctrl.a $(MODEL_VERILATED)/libverilated.a

.PHONY: model model-test

model: $(MODEL_BIN)

# Verilator's own makefile builds the logic and its runtime with the tool's default flags.
$(MODEL_VERILATED)/libVflebo_ctrl.a: $(MODEL_RTL)
	@mkdir -p $(MODEL_VERILATED)
	$(VERILATOR) --cc --build -j 1 --top-module flebo_ctrl -Mdir $(MODEL_VERILATED) $(MODEL_RTL) \
		> $(MODEL_BUILD)/verilator.log 2>&1 || { tail -20 $(MODEL_BUILD)/verilator.log; exit 1; }

$(MODEL_VERILATED)/libverilated.a: $(MODEL_VERILATED)/libVflebo_ctrl.a

$(MODEL_BIN): $(MODEL_OBJECTS) $(MODEL_MAIN_OBJECT) $(MODEL_MEASURE_OBJECTS) $(MODEL_LIBRARIES)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) -o $@ $^ -pthread -ldl

$(MODEL_TEST_BIN): $(MODEL_OBJECTS) $(MODEL_TEST_OBJECTS) $(MODEL_MEASURE_OBJECTS) $(MODEL_LIBRARIES)
	@mkdir -p $(dir $@)
	$(MODEL_CXX) -o $@ $^ -pthread -ldl

$(MODEL_BUILD)/%.o: %.cpp $(MODEL_VERILATED)/libVflebo_ctrl.a
	@mkdir -p $(dir $@)
	$(MODEL_CXX) $(MODEL_CXXFLAGS) -MMD -MP -c -o $@ $<

$(MODEL_TEST_LIBRARY): tests/model/fixed_cosim.cpp
	@mkdir -p $(dir $@)
	$(MODEL_CXX) -std=c++17 -O2 -Wall -Wextra -Werror -isystem $(MODEL_COSIM_INCLUDE) -shared -fPIC -o $@ $<

# The tests write their parameter files into a fresh case folder.
model-test: $(MODEL_TEST_BIN) $(MODEL_BIN) $(MODEL_TEST_LIBRARY)
	rm -rf $(MODEL_BUILD)/cases
	mkdir -p $(MODEL_BUILD)/cases
	$(MODEL_TEST_BIN) $(MODEL_BIN) $(MODEL_BUILD)/cases $(abspath $(MODEL_TEST_LIBRARY))

-include $(MODEL_OBJECTS:.o=.d) $(MODEL_MAIN_OBJECT:.o=.d) $(MODEL_TEST_OBJECTS:.o=.d)
