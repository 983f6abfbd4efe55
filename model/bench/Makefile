ROOT    := ../..
BUILD   := $(ROOT)/build/model
OBJECTS := $(BUILD)/bench/main.o $(BUILD)/bench/characterise.o $(BUILD)/bench/spice_run.o $(BUILD)/bench/agree.o

CXX      := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
INCLUDES := -I. -I$(ROOT)/meas -I$(ROOT)/model
LIBS     := $(ROOT)/build/model/libdewtap_model.a $(ROOT)/build/meas/libmeas.a

.PHONY: all test clean

all: $(BUILD)/dewtap_bench $(BUILD)/store_tests

# the deck store's key
test: $(BUILD)/store_tests
	$(BUILD)/store_tests

$(BUILD)/store_tests: $(BUILD)/bench/store_tests.o $(BUILD)/bench/spice_run.o
	$(CXX) $(CXXFLAGS) -o $@ $^ -lpthread

$(BUILD)/dewtap_bench: $(OBJECTS) $(LIBS)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJECTS) $(LIBS) -lpthread

$(BUILD)/bench/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -MMD -MP -c $< -o $@

clean:
	rm -f $(BUILD)/dewtap_bench $(BUILD)/store_tests $(OBJECTS) $(OBJECTS:.o=.d) $(BUILD)/bench/store_tests.o

-include $(OBJECTS:.o=.d) $(BUILD)/bench/store_tests.d
