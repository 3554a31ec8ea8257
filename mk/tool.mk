# Rules shared by the C++ tools: a library of src/*.cpp, a command from src/main.cpp and a Catch2 test
# binary with its own main. The including Makefile sets NAME (build folder), TOOL, TESTS and HEADERS, and
# may set GENERATED (made before any object), EXTRA_INCLUDES and EXTRA_LIBS.
CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD := $(abspath ../build)
BIN := $(BUILD)/bin
OBJ := $(BUILD)/$(NAME)
CASES := $(abspath ../tests/cases)

LIBRARY_SOURCES := $(filter-out src/main.cpp,$(wildcard src/*.cpp))
TEST_SOURCES := $(wildcard tests/*.cpp)
LIBRARY_OBJECTS := $(LIBRARY_SOURCES:%.cpp=$(OBJ)/%.o)
TEST_OBJECTS := $(TEST_SOURCES:%.cpp=$(OBJ)/%.o)

TOOL_PATH := $(BIN)/$(TOOL)
TESTS_PATH := $(BIN)/$(TESTS)

.PHONY: all test clean

all: $(TOOL_PATH) $(TESTS_PATH)

$(OBJ)/%.o: %.cpp $(wildcard $(HEADERS)/*.hpp) | $(GENERATED)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Iinclude $(EXTRA_INCLUDES) -c $< -o $@

# Tests find their inputs and the tool by absolute path
$(OBJ)/tests/%.o: tests/%.cpp $(wildcard $(HEADERS)/*.hpp) $(wildcard tests/*.hpp) | $(GENERATED)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -Iinclude $(EXTRA_INCLUDES) -Itests -DCASES_DIR='"$(CASES)"' -DTOOL_PATH='"$(TOOL_PATH)"' -c $< -o $@

$(TOOL_PATH): $(OBJ)/src/main.o $(LIBRARY_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ $(EXTRA_LIBS) -o $@

# The test binary has its own main, which prints the summary line last
$(TESTS_PATH): $(TEST_OBJECTS) $(LIBRARY_OBJECTS)
	@mkdir -p $(BIN)
	$(CXX) $(CXXFLAGS) $^ $(EXTRA_LIBS) -lCatch2 -o $@

test: all
	$(TESTS_PATH) --rng-seed 1

clean:
	rm -rf $(OBJ) $(TOOL_PATH) $(TESTS_PATH)
