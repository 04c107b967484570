.. ==========================================================================
.. loop-cpu.rst  whole transistor loop over its CPU budget
.. ==========================================================================

=====================================
Whole transistor loop over its budget
=====================================

1. Symptom
==========

The whole-loop bench was planned to stay under 25 CPU minutes at one corner. The whole
transistor loop of lesca_pll with the logic in d_cosim takes about 4 CPU seconds per ns
once the DCO swings, so the 200-cycle run alone took 7963 s (2.2 hours) at the typical
corner.

2. Cause
========

Each time point costs about 2.8 Newton iterations of about 6 ms, with 480 kit MOS devices
and a time point every 5.0 ps on average (the maximum step is a fiftieth of a DCO cycle).
One PSP evaluation costs 9 to 14 us here, two to three times the 4.4 us that the CPU
estimates assumed. The 64 fine units hold 256 of the devices. A 5 ns run of lesca_dco
with its bias and divider load took 14.4 s with the fine units and 1.7 s without them,
and 8.5 s when the varactors use rfmode=0 in place of rfmode=1.

The levers of the bench are in use: trap integration, a maximum step of 6.25 ps, the KLU
solver, xtrtol=7 (XSPICE otherwise cuts trtol to 1 for every deck with a d_cosim
instance, which added 24% of iterations), a warm start from .ic, one thread, and two saved
vectors.

3. Status
=========

Not fixed. The typical run is recorded with its CPU time. Cutting the cost needs fewer or
cheaper devices in the fine bank, which is a change to lesca_varactor.
