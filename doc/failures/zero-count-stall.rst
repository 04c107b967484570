.. ==========================================================================
.. zero-count-stall.rst  band search stalled by a zero window
.. ==========================================================================

==================================
Band search stalled by a zero window
==================================

1. Symptom
==========

In the clamps case of ``tests/logic/tb_loop.sv``, run on the earlier RTL, a cold start with
GEAR_CYCLES, WINDOWS, WAITS and the lock window written to zero never left the band search.
WARM_INTEGRAL read back 0xFFFF and the hop threshold 31.

2. Cause
========

The frequency counter loads the window and raises done when it counts down to zero, so a
window of zero never ends a count. The other counts ended at once while reading back as
zero, and no register held its value to the range that the logic uses.

3. Fix
======

A count written as zero is stored as one, the warm integral is held to 64 units and the hop
threshold to 10 units, and each register reads back the stored value. The same cold start
now leaves calibration after 65 cycles.
