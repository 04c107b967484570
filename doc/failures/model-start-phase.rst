.. ==========================================================================
.. model-start-phase.rst  start phase without effect in the model
.. ==========================================================================

=======================================
Start phase without effect in the model
=======================================

1. Symptom
==========

The eight cold-start cases of the logic bench, with the reference start phase at 0 to
7/8 of a period, gave the same time error on every cycle to within rounding, and lock
rose at cycle 1254 in each. The runs used a plan table (3.52 GHz at band 0, 19.35 MHz a
band, 0.65 MHz a unit). The start-phase sweep of DR-1 therefore tested one case
eight times.

2. Cause
========

The DCO phase started from zero when the DCO started. The start is timed from the clk_ref
edge that raises dco_en, so moving the reference moved the DCO with it, and the divider
saw the same STB0 phase at every release.

3. Fix
======

A starting DCO now takes, within one STB0 period, the phase of an oscillator that has run
since t = 0 at its start-up frequency. The reference start phase then moves the divider's
edges against the reference, and the same eight cases on the plan table lock at cycles 1190 to 1254.
