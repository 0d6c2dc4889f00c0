# MEASUREMENT TOOL AND TESTS

MEASURE_CXX ?= g++
MEASURE_CXXFLAGS := -std=c++17 -O2 -Wall -Wextra -Werror
MEASURE_BUILD := build/measure
MEASURE_BIN := build/bin/flebo-measure
MEASURE_TEST_BIN := $(MEASURE_BUILD)/measure-test
NOISE_TEST_BIN := $(MEASURE_BUILD)/noise-test
MEASURE_CASES := $(MEASURE_BUILD)/cases
MEASURE_PROBE := tests/cases/measure/ngspice_probe.sp

MEASURE_LIB_SOURCES := src/measure/waveform.cpp src/measure/measure.cpp src/measure/noise.cpp src/measure/command.cpp \
	src/measure/spur.cpp
MEASURE_TEST_SOURCES := tests/measure/test_measure.cpp tests/measure/cases.cpp
MEASURE_LIB_OBJECTS := $(MEASURE_LIB_SOURCES:%.cpp=$(MEASURE_BUILD)/%.o)
MEASURE_TEST_OBJECTS := $(MEASURE_TEST_SOURCES:%.cpp=$(MEASURE_BUILD)/%.o)
MEASURE_MAIN_OBJECT := $(MEASURE_BUILD)/src/measure/main.o
NOISE_TEST_OBJECT := $(MEASURE_BUILD)/tests/measure/test_noise.o

.PHONY: measure measure-test

measure: $(MEASURE_BIN)

$(MEASURE_BIN): $(MEASURE_LIB_OBJECTS) $(MEASURE_MAIN_OBJECT)
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -o $@ $^

$(MEASURE_TEST_BIN): $(MEASURE_LIB_OBJECTS) $(MEASURE_TEST_OBJECTS)
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -o $@ $^

$(NOISE_TEST_BIN): $(MEASURE_LIB_OBJECTS) $(NOISE_TEST_OBJECT)
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -o $@ $^

$(MEASURE_BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(MEASURE_CXX) $(MEASURE_CXXFLAGS) -Isrc/measure -MMD -MP -c -o $@ $<

# The tests also call the tool binary, so it is built first. The case folder is
# emptied before every run so that a case dropped from the generator cannot linger.
# ngspice exits with 0 when wrdata cannot write, so the probe file is checked as well.
measure-test: $(MEASURE_TEST_BIN) $(MEASURE_BIN) $(NOISE_TEST_BIN)
	rm -rf $(MEASURE_CASES)
	mkdir -p $(MEASURE_CASES)
	$(MEASURE_TEST_BIN) --write $(MEASURE_CASES)
	cd $(MEASURE_CASES) && OMP_NUM_THREADS=1 ngspice -b -o ngspice_probe.log $(abspath $(MEASURE_PROBE))
	@test -s $(MEASURE_CASES)/ngspice_probe.dat || \
		{ echo "ngspice wrote no $(MEASURE_CASES)/ngspice_probe.dat, see $(MEASURE_CASES)/ngspice_probe.log"; exit 1; }
	$(MEASURE_TEST_BIN) $(MEASURE_CASES) $(MEASURE_BIN)
	mkdir -p $(MEASURE_CASES)/noise
	$(NOISE_TEST_BIN) $(MEASURE_CASES)/noise

-include $(MEASURE_LIB_OBJECTS:.o=.d) $(MEASURE_TEST_OBJECTS:.o=.d) $(MEASURE_MAIN_OBJECT:.o=.d) $(NOISE_TEST_OBJECT:.o=.d)
