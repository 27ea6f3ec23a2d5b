# Lane model

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -Wpedantic
BUILD ?= ../build/model
CASES ?= $(abspath ../tests/cases)

SOURCES := params.cpp signal.cpp frontend.cpp cdr.cpp phase.cpp figures.cpp loop.cpp receiver.cpp
OBJECTS := $(SOURCES:%.cpp=$(BUILD)/%.o)

.PHONY: all test clean

all: $(BUILD)/bierate_model $(BUILD)/model_tests $(BUILD)/libbierate_model.a

$(BUILD)/%.o: %.cpp $(wildcard *.h)
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) -fPIC -DBIERATE_CASES=\"$(CASES)\" -c $< -o $@

$(BUILD)/libbierate_model.a: $(OBJECTS)
	ar rcs $@ $^

$(BUILD)/bierate_model: $(BUILD)/main.o $(BUILD)/libbierate_model.a
	$(CXX) $(CXXFLAGS) $^ -o $@

$(BUILD)/model_tests: $(BUILD)/tests.o $(BUILD)/libbierate_model.a
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(BUILD)/model_tests
	$(BUILD)/model_tests

clean:
	rm -rf $(BUILD)
