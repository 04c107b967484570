# ============================================================================
# crossings.mk  block benches at the corner crossings
# ============================================================================
CROSSINGS        := slow_cold,fast_hot_low,typ_wcs,typ_bcs
CROSSING_BENCHES ?= bank bbpd dco quad startup stress div16
CROSSING_SAMPLES ?= 3

.PHONY: crossings

# Each block's shortest bench on the four crossings that the specification's ranges
# allow, outside CI. Only the quad bench, whose row is sampled, takes mismatch samples:
# with samples the others cost about four times as much.
crossings: all
	failed=""; \
	for bench in $(CROSSING_BENCHES); do \
	    samples=0; [ "$$bench" = quad ] && samples=$(CROSSING_SAMPLES); \
	    $(SIGNOFF) sim crossings/lesca_crossings.toml $$bench --corner $(CROSSINGS) \
	        --samples $$samples --out $(BUILD)/crossings/$$bench || failed="$$failed $$bench"; \
	done; \
	if [ -n "$$failed" ]; then echo "crossing runs failed:$$failed"; exit 1; fi
