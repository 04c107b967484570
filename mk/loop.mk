# ============================================================================
# loop.mk  lock pictures of the typical loop runs
# ============================================================================
LOOP_RUN     := $(BUILD)/signoff/lesca.sim.loopwhole/spec/loopwhole/typ
LOOP_TITLE   := lesca_pll warm start at typical, schematic
SETTLE_RUN   := $(BUILD)/signoff/lesca.sim.loop/spec/loop/typ
SETTLE_TITLE := settling run at typical, fitted oscillator and dividers
RELEASE_RUN   := $(BUILD)/signoff/lesca.sim.settlerelease/spec/settlerelease/typ
RELEASE_TITLE := settling run at typical from a 312.5 ps first error

.PHONY: loop-plot lock-plot release-plot

# Run after 'make loop-whole', which leaves the cycle table of the whole-loop bench.
loop-plot:
	$(PYTHON) benches/loop.py --plot $(LOOP_RUN)/loop_cycles.csv doc/img/whole_loop_typ.png "$(LOOP_TITLE)"

# Run after 'make lock-typ', which leaves the cycle table of the settling run.
lock-plot:
	$(PYTHON) benches/loop.py --plot $(SETTLE_RUN)/settle_cycles.csv doc/img/lock_transient.png "$(SETTLE_TITLE)"

# Run after 'make settle-release', which leaves the cycle table of its settling run.
release-plot:
	$(PYTHON) benches/loop.py --plot $(RELEASE_RUN)/settle_cycles.csv doc/img/lock_transient_release.png "$(RELEASE_TITLE)"

# Run after a model bench run at typical; MODEL_PLOT_RUN names the run in the titles.
MODEL_PLOT_DIR ?= $(BUILD)/signoff/lesca/spec/model/typ
MODEL_PLOT_RUN ?= model bench at typical
.PHONY: model-plots
model-plots:
	$(PYTHON) tools/model_plots.py $(MODEL_PLOT_DIR) "$(MODEL_PLOT_RUN)"
