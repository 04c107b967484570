.. ==========================================================================
.. quad-bias-settling.rst  quadrature read before the buffers settled
.. ==========================================================================

============================================
Quadrature read before the buffers settled
============================================

1. Symptom
==========

The first quad bench printed 0.40 deg of error at typical without mismatch, and the
spacings alternated around 90 deg. In a 20 ns run the error fell to 0.01 deg after 12 ns.

2. Cause
========

The self-biased input of lesca_cml2cmos settles with the feedback resistor times the
coupling capacitor, about 3 ns with the first 50 kohm resistor. The measurement started
at 4 ns.

3. Fix
======

The feedback resistor is now about 8 kohm, and the bench measures from 8 ns to 13 ns (eight
1.6 GHz cycles). The residue without mismatch is below 0.05 deg at the three corners.
