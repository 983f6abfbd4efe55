ROOT    := ../..
BUILD   := $(ROOT)/build/model
OBJECTS := $(BUILD)/bench/main.o $(BUILD)/bench/characterise.o $(BUILD)/bench/spice_run.o $(BUILD)/bench/agree.o

CXX      := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
INCLUDES := -I. -I$(ROOT)/meas -I$(ROOT)/model
LIBS     := $(ROOT)/build/model/libdewtap_model.a $(ROOT)/build/meas/libmeas.a

.PHONY: all clean

all: $(BUILD)/dewtap_bench

$(BUILD)/dewtap_bench: $(OBJECTS) $(LIBS)
	$(CXX) $(CXXFLAGS) -o $@ $(OBJECTS) $(LIBS) -lpthread

$(BUILD)/bench/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -MMD -MP -c $< -o $@

clean:
	rm -f $(BUILD)/dewtap_bench $(OBJECTS) $(OBJECTS:.o=.d)

-include $(OBJECTS:.o=.d)
