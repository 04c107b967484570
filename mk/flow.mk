# ============================================================================
# flow.mk  lesca_ctrl through the stock OpenROAD flow
# ============================================================================
FLOW_DIR   := $(BUILD)/flow
FLOW_FINAL := $(FLOW_DIR)/results/ihp-sg13g2/lesca_ctrl/base/6_final.spef

.PHONY: flow flow-png
all: flow

flow: $(FLOW_FINAL)

$(FLOW_FINAL): $(sort $(wildcard rtl/*.sv)) flow/config.mk flow/lesca_ctrl.sdc flow/tracks.tcl flow/fastroute.tcl flow/run.sh
	FLOW_HOME=$${FLOW_HOME:-/opt/orfs/flow} FLOW_DIR=$(CURDIR)/$(FLOW_DIR) flow/run.sh

# The routed design's picture from the flow's own final_all image, a third of its size
flow-png: $(FLOW_FINAL)
	$(PYTHON) tools/flow_png.py $(FLOW_DIR)/reports/ihp-sg13g2/lesca_ctrl/base/final_all.webp.png doc/img/lesca_ctrl_layout.png
