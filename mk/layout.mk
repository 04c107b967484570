# ============================================================================
# layout.mk  drawn lesca_dco_core and its extraction
# ============================================================================
PYTHON_EXE ?= /opt/eda/bin/python3
LAYOUT_GDS := $(BUILD)/layout/lesca_dco_core.gds
LAYOUT_PEX := $(BUILD)/layout/lesca_dco_core.pex.spice

.PHONY: layout extract layout-png
all: extract

layout: $(LAYOUT_GDS)

$(LAYOUT_GDS): layout/lesca_dco_core.py
	$(PYTHON_EXE) layout/lesca_dco_core.py --out $@

# Magic's capacitance extraction, with each drawn MOS's fingers merged back into one device.
extract: $(LAYOUT_PEX)

$(LAYOUT_PEX): $(LAYOUT_GDS) spice/lesca_dco_core.spice signoff/lesca_dco_core.toml tools/merge_fingers.py
	$(SIGNOFF) extract signoff/lesca_dco_core.toml lesca_dco_core -D pex= --out $(BUILD)/layout/extract
	$(PYTHON) tools/merge_fingers.py $(BUILD)/extracted/lesca_dco_core.spice spice/lesca_dco_core.spice $@

layout-png: $(LAYOUT_GDS)
	$(PYTHON_EXE) layout/lesca_dco_core.py --out $(LAYOUT_GDS) --png doc/img/lesca_dco_core_layout.png
