CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD := $(abspath ../build)
BIN := $(BUILD)/bin
OBJ := $(BUILD)/model
CASES := $(abspath ../tests/cases)

LIBRARY_SOURCES := $(filter-out src/main.cpp,$(wildcard src/*.cpp))
TEST_SOURCES := $(wildcard tests/*.cpp)
LIBRARY_OBJECTS := $(LIBRARY_SOURCES:%.cpp=$(OBJ)/%.o)
TEST_OBJECTS := $(TEST_SOURCES:%.cpp=$(OBJ)/%.o)

TOOL := $(BIN)/ashvel_model
TESTS := $(BIN)/model_tests

.PHONY: all test clean

all: $(TOOL) $(TESTS)

$(OBJ)/%.o: %.cpp $(wildcard include/ashvel_model/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Iinclude -c $< -o $@

# Tests find their inputs and the tool by absolute path
$(OBJ)/tests/%.o: tests/%.cpp $(wildcard include/ashvel_model/*.hpp) $(wildcard tests/*.hpp)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Iinclude -Itests -DCASES_DIR='"$(CASES)"' -DTOOL_PATH='"$(TOOL)"' -c $< -o $@

$(TOOL): $(OBJ)/src/main.o $(LIBRARY_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -o $@

# The test binary has its own main, which prints the summary line last
$(TESTS): $(TEST_OBJECTS) $(LIBRARY_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ -lCatch2 -o $@

test: all
	$(TESTS) --rng-seed 1

clean:
	rm -rf $(OBJ) $(TOOL) $(TESTS)
