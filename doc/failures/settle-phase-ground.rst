.. ==========================================================================
.. settle-phase-ground.rst  ground bounce on the phase of the fitted DCO
.. ==========================================================================

=====================================
Ground bounce on the fitted DCO phase
=====================================

1. Symptom
==========

In a settling run at typical the fine code stayed at 20, the code that gives 3.2 GHz on
the fitted line, for 80 cycles, yet the time error ramped by about -0.2 ps a cycle, and the
lock output never rose in 200 cycles.

2. Cause
========

The sources that hold the phase, the release gate and the code sum of the fitted block
were written against its VSS pin, which the bench ties to ground through 1 ohm like every
block. The gate was then read against ground, so each decision of the detector, which
lifts VSS by up to a few mV, multiplied the whole 3.2 GHz. A bounce of 1 mV on the gate is
a 3.2 MHz error, and its average over a cycle depends on where the edges fall, so it
acted as a phase-dependent frequency offset of about 60 kHz.

3. Fix
======

The phase, gate, code and mask nodes of the model are now held against ground, and only
the outputs that drive transistors are referred to VSS. With the fix the phase stands
still at a constant code, and the same run settles into a steady limit cycle.
