# cocotb bench of the logic on Verilator; benches/logic.py runs it with its own build folder

SIM ?= verilator
TOPLEVEL_LANG = verilog
ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

VERILOG_SOURCES = $(ROOT)/rtl/leytra_pkg.sv $(filter-out $(ROOT)/rtl/leytra_pkg.sv,$(wildcard $(ROOT)/rtl/*.sv))
COCOTB_TOPLEVEL = leytra_logic
COCOTB_TEST_MODULES = test_logic
COCOTB_RANDOM_SEED ?= 1
export COCOTB_RANDOM_SEED
COMPILE_ARGS += -Wno-fatal -Wno-UNUSEDPARAM -Wno-UNUSEDSIGNAL
export PYTHONPATH := $(ROOT):$(abspath $(dir $(lastword $(MAKEFILE_LIST)))):$(PYTHONPATH)

COCOTB_MAKEFILES ?= $(shell cocotb-config --makefiles)
include $(COCOTB_MAKEFILES)/Makefile.sim
