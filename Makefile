# ============================================================================
# Makefile  LESCA build, tests and sign-off
# ============================================================================
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
BUILD   := build

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

.PHONY: all test signoff lock-typ clean
all:

# ---------------------------------------------------------------- parts
include $(sort $(wildcard mk/*.mk))

# ---------------------------------------------------------------- tests
test: all
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- sign-off
signoff: all
	$(SIGNOFF) run signoff/lesca.toml

lock-typ: all
	$(SIGNOFF) sim signoff/lesca.toml loop --corner typ

clean:
	rm -rf $(BUILD)
