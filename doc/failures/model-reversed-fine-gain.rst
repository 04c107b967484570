.. ==========================================================================
.. model-reversed-fine-gain.rst  reversed fine gain stops the model bench
.. ==========================================================================

========================================
Reversed fine gain stops the model bench
========================================

1. Symptom
==========

A varactor unit whose driver loses its inverter raises the DCO frequency as its fine code
rises. The model bench stopped in its band search with "fine code 64 does not lower the
frequency", so it printed no lock time, and a fault of this kind could move no model row
(design review finding DR-32).

2. Cause
========

The band search of the loop bench (loop.find_band) refuses a fine bank that does not lower
the frequency, and the model bench used the same search. The tank fit then required a
positive capacitance for every fine unit, and the parameter file required every band to
fall with the fine code, so a reversed bank could not reach the model even past the search.

3. Fix
======

In model mode the search runs with the chord of either sign on the same reads, and the
direction of a forced band move follows the sign, so a normal bank gives the same band,
integral and reads as before. The tank fit takes the sign of its fine term from the warm
band's reads, and the table check requires only that every band moves the same way with
the fine code. The loop model already integrated a table of either slope. The cold starts
then run through the Verilated logic as before, and a start that never settles gives the
run length as its lock time. Warm runs whose lock output falls in the analysed cycles give
no jitter or bandwidth figure, and the bench says why and goes on. The loop bench keeps
refusing a reversed bank.

The fault tests/faults/varactor_inverter.patch (D drives the varactor channels with no
inverter) gave a fine gain of +0.659, +0.702 and +0.738 MHz a unit at slow, typ and fast,
and a lock time of 39.999 us, the run length, at every start phase with and without noise
(model, parameters from the schematic, the fault's runs of ``signoff run signoff/lesca.toml
--only faults -j 2`` on commit 8ca7c5e). The lock_time row failed at the three corners, and
each run left out the jitter and bandwidth figures and exited 0.
