NAME := model
TOOL := ashvel_model
TESTS := model_tests
HEADERS := include/ashvel_model

# THE LOGIC, VERILATED
VERILATOR ?= verilator
VERILATOR_ROOT := $(shell $(VERILATOR) --getenv VERILATOR_ROOT)
RTL_SOURCES := $(addprefix ../rtl/,ashvel_sync.sv ashvel_reset_sync.sv ashvel_counter.sv ashvel_ctrl.sv)
VERILATED := $(abspath ../build/verilated)
VERILATED_LIBS := $(VERILATED)/libVashvel_ctrl.a $(VERILATED)/libverilated.a
GENERATED := $(VERILATED_LIBS)
EXTRA_INCLUDES := -I$(VERILATED) -isystem $(VERILATOR_ROOT)/include -isystem $(VERILATOR_ROOT)/include/vltstd
EXTRA_LIBS := $(VERILATED_LIBS) -pthread

include ../mk/tool.mk

# Objects that include the Verilated header are remade with the RTL
$(OBJ)/src/sequencer.o: $(VERILATED_LIBS)

$(VERILATED_LIBS) &: $(RTL_SOURCES)
	rm -rf $(VERILATED)
	$(VERILATOR) --cc --build -O2 -Wno-fatal --Mdir $(VERILATED) --top-module ashvel_ctrl \
	  -CFLAGS "-O2" $(RTL_SOURCES) > $(VERILATED).log 2>&1 || { cat $(VERILATED).log; exit 1; }
