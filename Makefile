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
DESIGN_OF_central = central
DESIGN_OF_gcd = gcd
DESIGN_OF_gcd_kit = gcd
KIT_TYP_LIB = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
BLOCK_LIBS = $(wildcard views/lib/typ/*.lib)

.PHONY: install template cells lib views test block reference signoff gcd pending check clean

install:
	$(PYTHON) -m pip install --no-cache-dir -e '.[test]'

template:
	$(PYTHON) -m ixfold.template

cells:
	$(PYTHON) -m ixfold.cli build --config $(CONFIG) --out build

lib:
	$(PYTHON) -m ixfold.cli lib --config $(CONFIG) --corners typ,slow --out build -j $(JOBS)

# The configuration's cells and those of them with outputs, so that views/ takes only these: build/ may also
# hold study cells from ixfold cell, and the merged libraries build/lib/ixfold_CORNER.lib are for users.
VIEW_CELLS = $(shell $(PYTHON) -c "from ixfold.library import CONFIGS; print(*CONFIGS['$(CONFIG)'])")
LIB_CELLS = $(shell $(PYTHON) -c "from ixfold.library import CONFIGS, RELEASE; \
	print(*(cell for cell in CONFIGS['$(CONFIG)'] if RELEASE[cell][0] != 'tap'))")

# committed views; Liberty goes first, because the Verilog reads views/lib
views: lib
	mkdir -p views/lib/typ views/lib/slow
	for corner in typ slow; do for cell in $(LIB_CELLS); do \
		cp build/lib/$$corner/$$cell.lib views/lib/$$corner/ || exit 1; done; done
	$(MAKE) --no-print-directory cells
	mkdir -p views/cdl views/lef views/verilog
	for cell in $(VIEW_CELLS); do \
		cp build/cdl/$$cell.cdl views/cdl/ && cp build/lef/$$cell.lef views/lef/ && \
		cp build/verilog/$$cell.v views/verilog/ || exit 1; done
	cp build/lef/ixfold_site.lef views/lef/

# the routed block: clock gates inferred by Yosys first, then the whole ORFS flow in its own folder;
# block/NAME/block.mk names the gating's top, sources, script and clock gate
-include block/$(BLOCK)/block.mk
block: cells
	@test -f block/$(BLOCK)/block.mk || { echo "no block/$(BLOCK)/block.mk"; exit 1; }
	mkdir -p $(BLOCK_WORK)
	IXFOLD_ROOT=$(CURDIR) IXFOLD_TOP=$(GATE_TOP) IXFOLD_RTL="$(GATE_RTL)" IXFOLD_LIBS="$(KIT_TYP_LIB) $(BLOCK_LIBS)" \
	IXFOLD_ICG=$(GATE_ICG) IXFOLD_GATE_CELL=$(GATE_CELL) IXFOLD_GATED=$(BLOCK_WORK)/gated.v yosys -q -l $(BLOCK_WORK)/gate.log -c $(GATE_SCRIPT)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/block/$(BLOCK)/config.mk WORK_HOME=$(BLOCK_WORK) \
		IXFOLD_ROOT=$(CURDIR) IXFOLD_GATED=$(BLOCK_WORK)/gated.v
ifeq ($(BLOCK_ROWS),yes)
	$(PYTHON) -m ixfold.rows $(BLOCK_WORK)/results/ihp-sg13g2/$(DESIGN_OF_$(BLOCK))/base/6_final.odb --block $(BLOCK) \
		--out $(BLOCK_WORK)/rows.md
endif

# the reference blocks with the kit's clock gate, built outside CI; only their figures are committed
reference: cells
	$(MAKE) --no-print-directory block BLOCK=gcd_kit

# pytest exits 5 when it collects nothing, and make fails on that like any other error
test:
	$(PYTHON) -m pytest -q tests

signoff: cells
	signoff run signoff/$(CONFIG).toml

# ORFS's gcd with our clock gates, and its own sign-off
gcd:
	$(MAKE) --no-print-directory block BLOCK=gcd
	signoff run signoff/gcd.toml

pending:
	@echo "Open items in signoff/pending:"
	@cat signoff/pending

check:
	$(call timed,test)
	$(call timed,cells)
	$(call timed,lib)
	$(call timed,block)
	$(call timed,signoff)
	$(call timed,gcd)
	$(call timed,pending)

clean:
	rm -rf build
