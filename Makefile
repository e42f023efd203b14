PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG ?= central

# Runs one target in a sub-make and prints its wall time, also when it fails.
timed = @begin=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory $(1) || status=$$?; \
	echo "$(1): $$(( $$(date +%s) - begin )) s"; \
	exit $$status

BLOCK ?= central
BLOCK_WORK = $(CURDIR)/build/block/$(BLOCK)
KIT_TYP_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BLOCK_LIBS = $(wildcard views/lib/typ/*.lib)

.PHONY: install template cells lib views test block signoff pending check clean

install:
	$(PYTHON) -m pip install --no-cache-dir -e '.[test]'

template:
	$(PYTHON) -m ixfold.template

cells:
	$(PYTHON) -m ixfold.cli build --config $(CONFIG) --out build

lib:
	$(PYTHON) -m ixfold.cli lib --config $(CONFIG) --corners typ,slow -j $(JOBS)

# committed views; Liberty goes first, because the Verilog reads views/lib
views: lib
	mkdir -p views/lib/typ views/lib/slow
	cp build/lib/typ/*.lib views/lib/typ/
	cp build/lib/slow/*.lib views/lib/slow/
	$(MAKE) --no-print-directory cells
	mkdir -p views/cdl views/lef views/verilog
	cp build/cdl/*.cdl views/cdl/
	cp build/lef/*.lef views/lef/
	cp build/verilog/*.v views/verilog/

# the routed block: clock gates inferred by Yosys first, then the whole ORFS flow in its own folder
block: cells
	mkdir -p $(BLOCK_WORK)
	IXFOLD_LIBS="$(KIT_TYP_LIB) $(BLOCK_LIBS)" IXFOLD_RTL=block/$(BLOCK)/$(BLOCK).v IXFOLD_ICG_LIB=views/lib/typ/ixf_icg_8.lib \
	IXFOLD_GATED=$(BLOCK_WORK)/gated.v yosys -q -l $(BLOCK_WORK)/gate.log -c block/$(BLOCK)/gate.tcl
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk WORK_HOME=$(BLOCK_WORK) \
		IXFOLD_ROOT=$(CURDIR) IXFOLD_GATED=$(BLOCK_WORK)/gated.v
	$(PYTHON) -m ixfold.rows $(BLOCK_WORK)/results/ihp-sg13g2/$(BLOCK)/base/6_final.odb --out $(BLOCK_WORK)/rows.md

# pytest exits 5 when it collects nothing, and make fails on that like any other error
test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/$(CONFIG).toml

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

check:
	$(call timed,test)
	$(call timed,cells)
	$(call timed,lib)
	$(call timed,block)
	$(call timed,signoff)
	$(call timed,pending)

clean:
	rm -rf build
