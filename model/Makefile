# Loop model, its tests and the logic bench. Call as make -C model from the project root.

ROOT     := ..
BUILD    := $(ROOT)/build/model
VL       := $(BUILD)/vl
RTL      := $(ROOT)/rtl/dewtap_ctrl.sv

CXX      ?= g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
VERILATOR       ?= verilator
VERILATOR_ROOT  ?= $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
VLINC    := -I$(VL) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
VLDEFS   := -DVM_COVERAGE=0 -DVM_SC=0 -DVM_TIMING=0 -DVM_TRACE=0 -DVM_TRACE_FST=0 -DVM_TRACE_VCD=0 -DVL_THREADED=1

# Verilator's runtime and generated code trip these three; our own sources keep them.
VLWARN   := -Wno-unused-parameter -Wno-unused-variable -Wno-sign-compare

MODEL    := params noise refclock line pump detectors logic sim figures
OBJS     := $(MODEL:%=$(BUILD)/%.o)

.PHONY: all test clean

all: $(BUILD)/libdewtap_model.a $(BUILD)/model_tests $(BUILD)/logic_bench $(BUILD)/model_figures

# VERILATED LOGIC
$(VL)/stamp: $(RTL)
	@mkdir -p $(VL)
	$(VERILATOR) --cc -Wall --Mdir $(VL) $(RTL)
	touch $@

# The generated file list is only known after verilation, so they are built in one step.
$(BUILD)/vl_objs.stamp: $(VL)/stamp
	@mkdir -p $(BUILD)/vlobj
	rm -f $(BUILD)/vlobj/*.o
	for src in $(VL)/*.cpp $(VERILATOR_ROOT)/include/verilated.cpp $(VERILATOR_ROOT)/include/verilated_threads.cpp; do \
	  $(CXX) $(CXXFLAGS) $(VLWARN) -pthread $(VLDEFS) $(VLINC) -c $$src -o $(BUILD)/vlobj/$$(basename $$src .cpp).o || exit 1; \
	done
	touch $@

# MODEL
$(BUILD)/%.o: %.cpp $(wildcard *.h) $(VL)/stamp
	@mkdir -p $(BUILD)
	$(CXX) $(CXXFLAGS) $(VLDEFS) $(VLINC) -c $< -o $@

$(BUILD)/libdewtap_model.a: $(OBJS) $(BUILD)/vl_objs.stamp
	rm -f $@
	ar rcs $@ $(OBJS) $(BUILD)/vlobj/*.o

$(BUILD)/model_tests: tests.cpp $(BUILD)/libdewtap_model.a
	$(CXX) $(CXXFLAGS) -I. $< $(BUILD)/libdewtap_model.a -pthread -o $@

$(BUILD)/model_figures: print_figures.cpp $(BUILD)/libdewtap_model.a
	$(CXX) $(CXXFLAGS) -I. $< $(BUILD)/libdewtap_model.a -pthread -o $@

$(BUILD)/logic_bench: $(ROOT)/tb/logic_bench.cpp $(BUILD)/libdewtap_model.a
	$(CXX) $(CXXFLAGS) -I. $< $(BUILD)/libdewtap_model.a -pthread -o $@

test: $(BUILD)/model_tests
	cd $(ROOT) && build/model/model_tests

clean:
	rm -rf $(BUILD)
