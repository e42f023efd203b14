# ORFS's own gcd, read in place, with its enabled registers gated by ixf_icg_8. The Makefile at the
# project's root sets WORK_HOME and the gated netlist.
export DESIGN_NAME = gcd
export DESIGN_NICKNAME = gcd
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(IXFOLD_GATED)
export SDC_FILE = $(FLOW_HOME)/designs/ihp-sg13g2/gcd/constraint.sdc

export IXFOLD_CELLS = ixf_tap_dh ixf_icg_8
include $(dir $(lastword $(MAKEFILE_LIST)))../../flow/ixfold.mk

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

export OR_SEED = 1
export NUM_CORES ?= $(shell nproc)
