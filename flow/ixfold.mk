# Ixfold cells in an ORFS design. Set IXFOLD_CELLS to the cells the design uses, then include this
# file from the design's config.mk:
#
#   export IXFOLD_CELLS = ixf_tap_dh ixf_icg_8
#   include /path/to/ixfold/flow/ixfold.mk
#
# Views come from the Ixfold checkout that holds this file: LEF and Liberty from views/, GDS from
# build/gds, which `make cells` writes there.

IXFOLD_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
IXFOLD_CELLS ?= ixf_tap_dh ixf_icg_8

# cells that have committed views
IXFOLD_KNOWN := $(sort $(basename $(notdir $(wildcard $(IXFOLD_ROOT)/views/lef/ixf_*.lef))))
IXFOLD_UNKNOWN := $(filter-out $(IXFOLD_KNOWN),$(IXFOLD_CELLS))
ifneq ($(IXFOLD_UNKNOWN),)
$(error ixfold.mk: unknown cell $(IXFOLD_UNKNOWN); known cells: $(IXFOLD_KNOWN))
endif
ifeq ($(filter ixf_tap_dh,$(IXFOLD_CELLS)),)
$(error ixfold.mk: IXFOLD_CELLS must hold ixf_tap_dh, which ties every double-height row)
endif

# every cell but the tie has Liberty
IXFOLD_LOGIC := $(filter-out ixf_tap_dh,$(IXFOLD_CELLS))

export ADDITIONAL_LEFS += $(IXFOLD_ROOT)/views/lef/ixfold_site.lef \
                          $(foreach cell,$(IXFOLD_CELLS),$(IXFOLD_ROOT)/views/lef/$(cell).lef)
export ADDITIONAL_LIBS += $(foreach cell,$(IXFOLD_LOGIC),$(IXFOLD_ROOT)/views/lib/typ/$(cell).lib)
export ADDITIONAL_GDS += $(foreach cell,$(IXFOLD_CELLS),$(IXFOLD_ROOT)/build/gds/$(cell).gds)
export ADDITIONAL_SITES += IxfDoubleSite

# The ihp-sg13g2 platform builds its corners' Liberty lists from these, not from ADDITIONAL_LIBS.
export ADDITIONAL_TYP_LIBS += $(foreach cell,$(IXFOLD_LOGIC),$(IXFOLD_ROOT)/views/lib/typ/$(cell).lib)
export ADDITIONAL_SLOW_LIBS += $(foreach cell,$(IXFOLD_LOGIC),$(IXFOLD_ROOT)/views/lib/slow/$(cell).lib)

# Synthesis must never map data logic onto the clock muxes or use the latches; instances by name
# still place.
export DONT_USE_CELLS += $(filter ixf_ckmux2_% ixf_dl%,$(IXFOLD_CELLS))

# ties at both ends of every double-height row; gated nets within a clock gate's rated load skip CTS
export TAPCELL_TCL ?= $(IXFOLD_ROOT)/flow/tapcell.tcl
export PRE_CTS_TCL ?= $(IXFOLD_ROOT)/flow/cts.tcl
export IXFOLD_ROOT
