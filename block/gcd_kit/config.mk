# ORFS's gcd with the kit's sg13g2_lgcp_1 as its clock gate, as block/gcd has ixf_icg_8, and the
# flow's defaults otherwise; the reference for reports/blocks.md.
export DESIGN_NAME = gcd
export DESIGN_NICKNAME = gcd
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(IXFOLD_GATED)
export SDC_FILE = $(FLOW_HOME)/designs/ihp-sg13g2/gcd/constraint.sdc

export CORE_UTILIZATION = 20
export PLACE_DENSITY = 0.6

export OR_SEED = 1
export NUM_CORES ?= $(shell nproc)
