.. ==========================================================================
.. div2-hold-gain.rst  divider with too little latch gain
.. ==========================================================================

====================================
Divider with too little latch gain
====================================

1. Symptom
==========

With 6 um latch pairs and 300 ohm loads, lesca_div2 did not divide at typical even with a
differential kick at the start. A later cut with 16 um pairs divided at typical but
stopped at the slow corner with a 0.3 V peak clock at 2.9 GHz.

2. Cause
========

The pairs ran at about 110 uA/um, where gm/ID is near 5 at L 0.13 um (tables/nmos_gmid.csv),
so the gain of the cross-coupled hold pair into its loads was about 1. The latch then does
not regenerate and the balanced state of the ring is stable. At the slow corner the tail
had also dropped into triode, because the clock bias left it under 0.1 V, so the clock did
not steer the whole current into the hold pair.

3. Fix
======

The track pairs are 16 um and the hold pairs 24 um, the loads are about 500 ohm, and the
clock is re-biased 0.33 V above the tail gate. The hold-loop gain is now near 3 at
typical. The divider was run from 2.9 to 3.6 GHz with a 0.3 V peak clock at the three
corners and at the slow-cold and fast-hot crossings (see the lesca_div2 datasheet).
