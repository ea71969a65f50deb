# run from the repository's root: make -f model/Makefile
BUILD := build/model
OBJ := $(BUILD)/obj
RTL := $(sort $(wildcard rtl/*.sv))
SOURCES := $(sort $(wildcard model/*.cpp))
HEADERS := $(wildcard model/*.h) $(wildcard sw/chetrack_regs.h)
VERILATOR_ROOT := $(shell verilator --getenv VERILATOR_ROOT)
CXX := g++
CXXFLAGS := -std=c++17 -O2 -Wall -Wextra
INCLUDES := -I$(OBJ) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd -Isw -Imodel

.PHONY: model model-test
model: $(BUILD)/chetrack_model

# no timing, no trace, no -march=native (gcc 12 miscompiles with it)
$(OBJ)/libVchetrack_ctrl.a: $(RTL) model/chetrack_ctrl.vlt model/Makefile
	rm -rf $(OBJ)
	mkdir -p $(OBJ)
	verilator --cc -O3 --no-timing -Wno-fatal --top-module chetrack_ctrl --Mdir $(OBJ) \
	  model/chetrack_ctrl.vlt $(RTL)
	$(MAKE) -C $(OBJ) -f Vchetrack_ctrl.mk OPT_FAST=-O2 OPT_SLOW=-O1 CXX=$(CXX) libVchetrack_ctrl.a libverilated.a

$(BUILD):
	mkdir -p $@

$(BUILD)/%.o: model/%.cpp $(HEADERS) $(OBJ)/libVchetrack_ctrl.a | $(BUILD)
	$(CXX) $(CXXFLAGS) $(INCLUDES) -c $< -o $@

$(BUILD)/chetrack_model: $(patsubst model/%.cpp,$(BUILD)/%.o,$(SOURCES)) $(OBJ)/libVchetrack_ctrl.a
	$(CXX) $(CXXFLAGS) -o $@ $(filter %.o,$^) $(OBJ)/libVchetrack_ctrl.a $(OBJ)/libverilated.a -pthread -latomic

# model tests
$(BUILD)/test_model: tests/model/test_model.cpp model/fit.cpp $(HEADERS) | $(BUILD)
	$(CXX) $(CXXFLAGS) -Imodel -o $@ tests/model/test_model.cpp model/fit.cpp

model-test: $(BUILD)/test_model $(BUILD)/chetrack_model
	$(BUILD)/test_model tests/cases/model
	bash tests/model/skip_exact.sh $(BUILD)/chetrack_model
