# Logic benches, built under build/logic

LOGIC_DIR := build/logic
LOGIC_RTL := $(sort $(wildcard rtl/*.sv))
LOGIC_OBJ := $(LOGIC_DIR)/obj
LOGIC_MODEL := $(filter-out model/main.cpp model/tests.cpp,$(sort $(wildcard model/*.cpp)))
LOGIC_MODEL_OBJECTS := $(LOGIC_MODEL:model/%.cpp=$(LOGIC_DIR)/model/%.o)
LOGIC_CXXFLAGS := -O2 -std=c++17 -Wall -Wno-sign-compare
VERILATOR_ROOT_DIR = $(shell verilator --getenv VERILATOR_ROOT)
LOGIC_INCLUDES = -iquote model -iquote tb -I$(LOGIC_OBJ) -I$(VERILATOR_ROOT_DIR)/include -I$(VERILATOR_ROOT_DIR)/include/vltstd
STDCELL_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

.PHONY: logic logic-bench logic-lint logic-synth

logic: logic-bench $(LOGIC_DIR)/logic_reset.vvp

logic-bench: $(LOGIC_DIR)/logic_bench $(LOGIC_DIR)/lock_run

.SECONDARY: $(LOGIC_DIR)/tb/logic_bench.o $(LOGIC_DIR)/tb/lock_run.o

# Lint the logic
logic-lint:
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL -Wno-UNUSEDPARAM --top-module rx_logic $(LOGIC_RTL)

# Synthesise on the kit's standard cells
logic-synth: $(LOGIC_DIR)/rx_logic_synth.v

$(LOGIC_DIR)/rx_logic_synth.v: $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp yosys -q -l $(LOGIC_DIR)/synth.log -p "read_liberty -lib $(STDCELL_LIB); \
	  read_slang $(LOGIC_RTL) --top rx_logic; synth -top rx_logic -flatten; \
	  dfflibmap -liberty $(STDCELL_LIB); abc -liberty $(STDCELL_LIB); opt_clean; check -assert; \
	  tee -o $(LOGIC_DIR)/synth_stat.txt stat -liberty $(STDCELL_LIB); write_verilog -noattr $@"

# Verilate rx_logic into a library
$(LOGIC_OBJ)/Vrx_logic__ALL.a: $(LOGIC_RTL)
	mkdir -p $(LOGIC_OBJ)
	verilator --cc --build -j 1 --top-module rx_logic --Mdir $(LOGIC_OBJ) -CFLAGS -O2 $(LOGIC_RTL) > $(LOGIC_DIR)/verilator.log

# Lane model, every source but its own programs
$(LOGIC_DIR)/model/%.o: model/%.cpp $(wildcard model/*.h)
	mkdir -p $(dir $@)
	$(CXX) $(LOGIC_CXXFLAGS) -iquote model -c $< -o $@

# Harness and benches around the lane model
$(LOGIC_DIR)/tb/%.o: tb/%.cpp tb/lane_logic.h $(wildcard model/*.h) $(LOGIC_OBJ)/Vrx_logic__ALL.a
	mkdir -p $(dir $@)
	$(CXX) $(LOGIC_CXXFLAGS) $(LOGIC_INCLUDES) -c $< -o $@

$(LOGIC_DIR)/%: $(LOGIC_DIR)/tb/%.o $(LOGIC_DIR)/tb/lane_logic.o $(LOGIC_MODEL_OBJECTS) $(LOGIC_OBJ)/Vrx_logic__ALL.a
	$(CXX) -o $@ $^ $(LOGIC_OBJ)/libverilated.a -pthread

# Reset test in Icarus
$(LOGIC_DIR)/logic_reset.vvp: tb/logic_reset.sv $(LOGIC_RTL)
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -Wall -Wno-timescale -o $@ -s logic_reset tb/logic_reset.sv $(LOGIC_RTL)
