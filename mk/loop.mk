# ============================================================================
# loop.mk  lock picture of the typical loop run
# ============================================================================
LOOP_RUN   := $(BUILD)/signoff/lesca.sim.loopwhole/spec/loopwhole/typ
LOOP_TITLE := lesca_pll warm start at typical, schematic

.PHONY: loop-plot

# Run after 'make loop-whole', which leaves the cycle table of the whole-loop bench.
loop-plot:
	$(PYTHON) benches/loop.py --plot $(LOOP_RUN)/loop_cycles.csv doc/img/whole_loop_typ.png "$(LOOP_TITLE)"
