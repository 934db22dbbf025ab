# EFMIR build targets

PYTHON ?= python3
CELLS := efmir_latch_x1 efmir_nandsr_x1 efmir_arbstage_x1 efmir_arbiter_x1

.PHONY: install cells lib reference second views storage offset block signoff test built-tests check clean

install:
	$(PYTHON) -m pip install --quiet -e '.[test]'

cells:
	efmir build --all
	efmir storage --all
	efmir mirror --all

lib:
	efmir lib

# Our characteriser on sky130_fd_sc_hs__inv_1, beside the hs Liberty
reference:
	efmir reference

# Second simulations of the figures that signoff does not simulate
second:
	$(PYTHON) benches/checks/latch_x1.py
	$(PYTHON) benches/checks/arbiter_x1.py
	$(PYTHON) benches/checks/offset_sigma.py --cell efmir_latch_x1
	$(PYTHON) benches/checks/resolution_tau.py --cell efmir_latch_x1
	$(PYTHON) benches/checks/chain_sigma.py
	$(PYTHON) benches/checks/arbiter_split.py
	$(PYTHON) benches/checks/arbstage_c.py
	$(PYTHON) benches/checks/arbiter_light_load.py
	$(PYTHON) benches/checks/verilog_delays.py

# Copy the LEF, Liberty and Verilog that the build just wrote over the committed views
views:
	cp $(foreach cell,$(CELLS),build/lef/$(cell).lef) lef/
	mkdir -p lib verilog
	cp build/lib/efmir__*.lib lib/
	cp $(foreach cell,$(CELLS),build/verilog/$(cell).v) verilog/

storage:
	efmir storage --all

# core32 through ORFS. The flow does not track its hook scripts, so every run
# starts from an empty build/block.
NUM_CORES ?= $(shell nproc)

block:
	rm -rf build/block
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=block/core32/config.mk \
		WORK_HOME=build/block NUM_CORES=$(NUM_CORES)

signoff:
	signoff run signoff/efmir.toml

# Layout offset of the latch types at every corner, in the sigma of their
# puf benches from the signoff run
offset:
	efmir offset --all

test:
	$(PYTHON) -m pytest -q

# Tests that simulate the netlists of the build
built-tests:
	$(PYTHON) -m pytest -q tests/built

check:
	@for target in test cells built-tests lib second reference block signoff offset; do \
		start=$$(date +%s); \
		$(MAKE) --no-print-directory $$target || exit 1; \
		echo "=== $$target took $$(( $$(date +%s) - start )) s"; \
	done

clean:
	rm -rf build
