ROOT     := ..
BUILD    := $(ROOT)/build/meas
CASES    := $(ROOT)/tests/cases/meas

CXX      := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
AR       := ar

LIBRARY  := $(BUILD)/libmeas.a
TESTS    := $(BUILD)/meas_tests

LIB_OBJECTS  := $(BUILD)/raw.o $(BUILD)/edges.o
TEST_OBJECTS := $(BUILD)/tests/main.o $(BUILD)/tests/edges_test.o $(BUILD)/tests/raw_test.o

.PHONY: all test clean

all: $(LIBRARY) $(TESTS)

$(LIBRARY): $(LIB_OBJECTS)
	$(AR) rcs $@ $^

$(TESTS): $(TEST_OBJECTS) $(LIBRARY)
	$(CXX) $(CXXFLAGS) -o $@ $(TEST_OBJECTS) $(LIBRARY)

$(BUILD)/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -c $< -o $@

# the tests clear their scratch folder at the start of every run
test: $(TESTS)
	$(TESTS) $(CASES) $(BUILD)/scratch

clean:
	rm -rf $(BUILD)/*.o $(BUILD)/tests $(BUILD)/scratch $(LIBRARY) $(TESTS)

-include $(LIB_OBJECTS:.o=.d) $(TEST_OBJECTS:.o=.d)
