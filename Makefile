PYTHON ?= python3
JOBS ?= $(shell nproc)
CONFIG ?= central

# Runs one target in a sub-make and prints its wall time, also when it fails.
timed = @begin=$$(date +%s); status=0; \
	$(MAKE) --no-print-directory $(1) || status=$$?; \
	echo "$(1): $$(( $$(date +%s) - begin )) s"; \
	exit $$status

.PHONY: install template cells lib views test signoff pending check clean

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
	$(call timed,signoff)
	$(call timed,pending)

clean:
	rm -rf build
