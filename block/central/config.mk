# ORFS configuration of the central block; the Makefile at the project's root sets WORK_HOME and the
# gated netlist.
export DESIGN_NAME = central
export DESIGN_NICKNAME = central
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(IXFOLD_GATED)
export SDC_FILE = $(IXFOLD_ROOT)/block/central/constraint.sdc

# the flow's tap script, then the clock mux and the latch fixed under the grid's stripes
export TAPCELL_TCL := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))/tapcell.tcl
export IXFOLD_CELLS = ixf_tap_dh ixf_icg_8 ixf_dlh_4 ixf_ckmux2_8
include $(dir $(lastword $(MAKEFILE_LIST)))../../flow/ixfold.mk

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# fixed seed, all cores
export OR_SEED = 1
export NUM_CORES ?= $(shell nproc)
