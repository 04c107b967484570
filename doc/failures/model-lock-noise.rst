.. ==========================================================================
.. model-lock-noise.rst  lock time set by noise excursions
.. ==========================================================================

==================================
Lock time set by noise excursions
==================================

1. Symptom
==========

The first model bench ran its cold starts with every noise source on. At typ the eight
start phases gave lock times from 16.8 to 39.9 us in runs of 40 us, although the lock
output rose between 11.9 and 13.2 us in every run and stayed high.

2. Cause
========

The lock time ends at the last cycle whose time error at the detector lies outside 5 ps.
With the tail noise of the schematic the error is 1.9 ps rms at typ and 2.6% of the
cycles lie beyond 5 ps, so the last such cycle falls near the end of any run.
The figure then grows with the run length and says nothing about the lock.

3. Fix
======

The lock_time row takes the cold starts with the noise off, where the error stays within
1.35 ps once locked, and the runs with every source on are printed beside it as
lock_time_noise_us. The noise itself is judged by the jitter row.

4. Later change
===============

After the tail's 124 kHz gate filter was merged, the noisy cold starts settled as the
noiseless ones do (13.82, 13.19 and 13.83 us at typ, slow and fast in the whole CI run of
commit ca241f2), so the reason above no longer held (design review finding DR-35). The row
now takes the worse of the two sets, each over eight start phases, and both sets' worst
and phase are printed.
