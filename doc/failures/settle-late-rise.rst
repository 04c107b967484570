.. ==========================================================================
.. settle-late-rise.rst  lock output high for half the judged window
.. ==========================================================================

===========================================
Lock output high for half the judged window
===========================================

1. Symptom
==========

The settling run at typical and fast raised its lock output at cycle 170 of 200, so the
output was high for 30 of the 60 cycles judged, and the run still counted as locked.

2. Cause
========

The judgement asked only that the lock output rise and stay high to the end of the run. The
loop itself was late, because the tracking gear corrects about 0.12 ps a cycle and takes
some 60 cycles to walk off the few ps that the gear shift leaves.

3. Fix
======

The run is locked only when the lock output is high through every one of the last 60
cycles, and a known-answer test with a rise at cycle 170 of 200 fails. The settling run
lasts 300 cycles, and the whole transistor loop runs until 60 cycles after the rise, 300
at most. With the warm start in lesca_ctrl the settling run at typical raised lock at cycle
173 of 300 and passed.
