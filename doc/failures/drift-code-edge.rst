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
over the whole 280 ns, as did the same decks with the edges kept and reltol at 1e-4, which
was not taken because it costs CPU in a run that already takes about 850 s. The edge moves
the unit's switching by about 0.25 ns, where the drift is read over 32 tank cycles (10 ns),
so the reads do not see it. The loop bench figures of the fixed drift run come from the
whole CI run of the commit that holds it (loop bench datasheet, section 7.2).
