# ============================================================================
# tables.mk  gm/ID and inverter delay tables
# ============================================================================
.PHONY: tables

# The tables are committed, so they are remade on request only and not by all.
tables:
	PDK=ihp-sg13g2 $(PYTHON) tools/devtables.py
