.. ==========================================================================
.. loop-whole-late-lock.rst  late lock of the whole transistor loop
.. ==========================================================================

======================================
Late lock of the whole transistor loop
======================================

1. Symptom
==========

The whole transistor loop at typical (``make loop-whole`` at commit 11c8462, schematic,
band 14, integral 42.30, first error 30.4 ps) shifted to the tracking gear at cycle 32, and
its lock output rose only at cycle 288. The run stops at 300 cycles, so the lock output was
not high through 60 cycles and locked was 0. The error was within 5 ps from cycle 125 on and
within 2.4 ps over the last 60 cycles.

2. Cause
========

After the gear shift the error ran out to about -8 ps between cycles 60 and 124, outside the
lock window, so the lock detector started its count again. The ten-cycle transistor run of
the loop bench at the same corner and codes shows the DCO 0.42 MHz above the frequency its
warm integral predicts before the first feedback edge, and the tracking gear's integral takes
that up slowly. The earlier run on the first-cut tail rose at cycle 160. Why the offset is
taken up more slowly than in that run was not isolated in this run.

3. Fix
======

None yet. The case is listed (loop_whole). A longer run, or a warm integral taken from the
frequency the transistor run shows before its first edge, are the next steps.
