.. ==========================================================================
.. drift-code-edge.rst  drift run stopped on its code edges
.. ==========================================================================

=====================================
Drift run stopped on its code edges
=====================================

1. Symptom
==========

In the whole CI run of commit cb76380 the loop bench failed at typ and fast, where the drift
run stopped ngspice with "timestep too small" at 25.09 ns and 15.12 ns, so lock_typical,
lock_corners and model_agreement had no value there. At slow the same run went through and
the bench gave 18.17%.

2. Cause
========

The drift run steps one fine unit every half reference period from time zero, through
50 ohm with 50 ps edges. Both stops came 40 to 70 ps after a falling code edge, while the
tank was still starting from its enable. Run alone to 40 ns, the same decks stopped again
with the integration method changed to gear, and one with the code edges at 200 ps stopped
at fast at 5.2 ns, on the code edge that falls with the DCO's enable.

3. Fix
======

The stepped unit's code edges take 500 ps. The decks of typ and fast then ran to 40 ns and
over the whole 280 ns. The same decks with the edges kept and reltol at 1e-4 also ran to
40 ns, and were stopped in their whole runs, since a tighter tolerance costs CPU in a run
that already takes about 850 s. The edge moves the unit's switching by about 0.25 ns
within a read of 32 tank cycles (10 ns), yet the whole CI run of commit 7557115 gave a
drift line of -4.52 kHz a ns at slow, against -2.88 kHz a ns in the earlier runs by hand,
and an agreement of 37.47% against 18.17% with the 50 ps edges. The reads scatter by 0.15 to
0.2 MHz from one to the next, so a small change in them moves the fitted line, and how
much of the change the edge made was not run apart. The agreement row stands on
signoff/pending (loop bench datasheet, section 7.1).
