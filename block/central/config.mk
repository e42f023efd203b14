# ORFS configuration of the central block; the Makefile at the project's root sets IXFOLD_ROOT,
# WORK_HOME and the gated netlist.
export DESIGN_NAME = central
export DESIGN_NICKNAME = central
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(IXFOLD_GATED)
export SDC_FILE = $(IXFOLD_ROOT)/block/central/constraint.sdc

# our cells beside the kit's
export ADDITIONAL_LEFS = $(IXFOLD_ROOT)/build/lef/ixfold_site.lef \
                         $(IXFOLD_ROOT)/build/lef/ixf_tap_dh.lef \
                         $(IXFOLD_ROOT)/build/lef/ixf_icg_8.lef \
                         $(IXFOLD_ROOT)/build/lef/ixf_dlh_4.lef \
                         $(IXFOLD_ROOT)/build/lef/ixf_ckmux2_8.lef
export ADDITIONAL_LIBS = $(IXFOLD_ROOT)/views/lib/typ/ixf_icg_8.lib \
                         $(IXFOLD_ROOT)/views/lib/typ/ixf_dlh_4.lib \
                         $(IXFOLD_ROOT)/views/lib/typ/ixf_ckmux2_8.lib

# This platform builds its corners' Liberty lists from ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS,
# not from ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS = $(ADDITIONAL_LIBS)
export ADDITIONAL_SLOW_LIBS = $(IXFOLD_ROOT)/views/lib/slow/ixf_icg_8.lib \
                              $(IXFOLD_ROOT)/views/lib/slow/ixf_dlh_4.lib \
                              $(IXFOLD_ROOT)/views/lib/slow/ixf_ckmux2_8.lib
export ADDITIONAL_GDS = $(IXFOLD_ROOT)/build/gds/ixf_tap_dh.gds \
                        $(IXFOLD_ROOT)/build/gds/ixf_icg_8.gds \
                        $(IXFOLD_ROOT)/build/gds/ixf_dlh_4.gds \
                        $(IXFOLD_ROOT)/build/gds/ixf_ckmux2_8.gds
export ADDITIONAL_SITES = IxfDoubleSite

# ixf_tap_dh at both ends of every double-height row
export TAPCELL_TCL = $(IXFOLD_ROOT)/block/central/tapcell.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# fixed seed, all cores
export OR_SEED = 1
export NUM_CORES ?= $(shell nproc)
