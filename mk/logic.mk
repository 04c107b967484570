# ============================================================================
# logic.mk  LESCA logic, d_cosim library and logic tests
# ============================================================================
LOGIC_RTL       := $(sort $(wildcard rtl/*.sv))
COSIM_DIR       := $(BUILD)/cosim
COSIM_LIB       := $(COSIM_DIR)/lesca_loop_cosim.so
COSIM_SOURCES   := benches/cosim/lesca_loop_cosim.sv $(LOGIC_RTL)
NGSPICE_SCRIPTS ?= $(abspath $(dir $(shell command -v ngspice))../share/ngspice/scripts)

.PHONY: cosim logic-test logic-power logic-timing warm-positions warm-releases logic-branches
all: cosim

# ---------------------------------------------------------------- d_cosim library
# vlnggen finds its shim through ngspice's sourcepath, so a .spiceinit in the
# build folder puts the project's shim ahead of the installed one. The installed
# headers and main are copied beside it because the shim includes them by
# relative path. ngspice folds a set line to lower case, so the shim is named by
# a path relative to the build folder; an absolute path through a folder with
# capitals would miss and fall back to the installed shim. vlnggen names its
# library after the first .v source, so with .sv sources alone the name is empty
# and the file is renamed.
cosim: $(COSIM_LIB)

$(COSIM_LIB): $(COSIM_SOURCES) benches/cosim/verilator_shim.cpp mk/logic.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/shim/ngspice
	cp $(NGSPICE_SCRIPTS)/src/ngspice/*.h $(COSIM_DIR)/shim/ngspice/
	cp $(NGSPICE_SCRIPTS)/src/verilator_main.cpp $(COSIM_DIR)/shim/
	cp benches/cosim/verilator_shim.cpp $(COSIM_DIR)/shim/
	printf 'set sourcepath = ( ./shim $$sourcepath )\n' > $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module lesca_loop_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) > vlnggen.log 2>&1 \
	    || { tail -40 vlnggen.log; exit 1; }
	mv $(COSIM_DIR)/.so $@
	test -s $@

# ---------------------------------------------------------------- tests and power
logic-test: cosim
	$(PYTHON) -m pytest -q tests/test_logic.py

logic-power:
	tools/logic_power.sh

# Warm starts over one fine unit of positions at three first errors and DCO offsets, on the
# typical, slow and fast tables. A record made outside CI, whose figures the lesca_ctrl
# datasheet gives.
warm-positions: model
	$(PYTHON) benches/logic.py --positions

# Warm starts from first errors across one STB0 period in 12.5 ps steps, at four fine-code
# positions and five DCO offsets, on the typical, slow and fast tables, each judged on lock and
# its hold. A record made outside CI, whose figures the lesca_ctrl datasheet gives.
warm-releases: model
	$(PYTHON) benches/logic.py --releases

# Each branch patch applied to a copy of the RTL, with every logic bench and tb_loop case run
# on it. A record made outside CI, whose table the lesca_ctrl datasheet gives. BRANCH_PATCHES
# picks some of the patches, so that parts of the record can run side by side.
BRANCH_PATCHES ?=

logic-branches:
	LOGIC_BRANCH_DIR=$(abspath $(BUILD))/logic_branches $(PYTHON) benches/logic.py --branches $(BRANCH_PATCHES)

# Setup and hold slack of the synthesised logic at the slow and fast libraries, a
# record ahead of the layout flow
logic-timing:
	tools/logic_timing.sh
