# ============================================================================
# Makefile  LESCA build, tests and sign-off
# ============================================================================
PYTHON  ?= /usr/bin/python3
SIGNOFF ?= signoff
BUILD   := build

export PDK_ROOT ?= /opt/pdk
export PDK      := ihp-sg13g2

empty :=
space := $(empty) $(empty)
comma := ,

.PHONY: all test test-long signoff lock-typ settle-release loop-whole clean
all: deps

# ---------------------------------------------------------------- parts
include $(sort $(wildcard mk/*.mk))

# ---------------------------------------------------------------- tests
test: all
	$(PYTHON) -m pytest -q -m "not long" tests

# Tests that repeat a bench's own run, about 100 CPU s, outside CI
test-long: all
	$(PYTHON) -m pytest -q -m long tests

# ---------------------------------------------------------------- sign-off
signoff: all
	$(SIGNOFF) run signoff/lesca.toml

lock-typ: all
	$(SIGNOFF) sim signoff/lesca.toml loop --corner typ

# The settling run at typical from a first error of 312.5 ps, about 6 CPU minutes, outside CI
settle-release: all
	$(SIGNOFF) sim signoff/lesca.toml settlerelease --corner typ

# The whole transistor loop of up to 300 cycles takes two to three CPU hours, so CI does not run it.
loop-whole: all
	$(SIGNOFF) sim signoff/lesca.toml loopwhole --corner typ -j 1

clean:
	rm -rf $(BUILD)
