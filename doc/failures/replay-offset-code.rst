.. ==========================================================================
.. replay-offset-code.rst  replay offset taken at the warm integral
.. ==========================================================================

========================================
Replay offset taken at the warm integral
========================================

1. Symptom
==========

With the replay on the transistor run's own writes, the loop bench at typical (saved
records of commit 291f181, schematic) gave the same codes in both runs until cycle 5 after
the placed edge, but the model's error fell 0.4 to 1.2 ps a cycle more slowly than the
transistor run's over cycles 1 to 5, and the agreement figure was 36.8%.

2. Cause
========

The replay offsets the model's table by the transistor run's frequency over the 64 tank
cycles before the first feedback edge less the table at the warm integral, 42.35 units.
The modulator held code 42 for the first half of those cycles and 43 for the second, a mean
of 42.50, so the offset was 0.10 MHz low. The tank ran 0.43 MHz above 3.2 GHz at code 42
before the release, where the model took 0.36 MHz.

3. Fix
======

The bench takes the mean fine code that the logic held over the same tank cycles
(replay_fine_before) and offsets the table at that code. The agreement figure became 23.7%,
3.25% and 20.9% at typ, slow and fast, against 36.8%, 17.8% and 26.5% with the table at the
warm integral on the same records (loop bench at commits a55f103 and cad35ee, schematic).
The mean code was 36 at slow and 43 at fast, against warm integrals of 35.78 and 42.92.
