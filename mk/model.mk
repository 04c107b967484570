# ============================================================================
# model.mk  C++ loop model around the Verilated logic
# ============================================================================
MODEL_DIR     := $(BUILD)/model
MODEL_BIN     := $(MODEL_DIR)/lesca_model
MODEL_RTL     := $(sort $(wildcard rtl/*.sv))
MODEL_SOURCES := $(sort $(wildcard model/*.cpp))
MODEL_HEADERS := $(sort $(wildcard model/*.hpp))
MODEL_CFLAGS  := -O2 -std=c++17 -I$(CURDIR)/model

.PHONY: model
all: model

# ---------------------------------------------------------------- binary
# One build job and one model thread, like every other tool run here.
model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_RTL) $(MODEL_SOURCES) $(MODEL_HEADERS) mk/model.mk
	rm -rf $(MODEL_DIR)
	mkdir -p $(MODEL_DIR)
	verilator --cc --exe --build --build-jobs 1 -Wno-fatal --top-module lesca_ctrl \
	    --Mdir $(MODEL_DIR)/obj -CFLAGS "$(MODEL_CFLAGS)" -MAKEFLAGS "OPT_FAST=-O2 OPT_SLOW=-O2 OPT_GLOBAL=-O2" -o $(abspath $(MODEL_BIN)) \
	    $(MODEL_RTL) $(abspath $(MODEL_SOURCES)) > $(MODEL_DIR)/build.log 2>&1 \
	    || { tail -40 $(MODEL_DIR)/build.log; exit 1; }
	test -x $@
