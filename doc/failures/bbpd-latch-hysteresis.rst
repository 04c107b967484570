.. ==========================================================================
.. bbpd-latch-hysteresis.rst  detector balance point moved by the latch state
.. ==========================================================================

===================================
Latch state moves the balance point
===================================

1. Symptom
==========

With a NAND latch on the sampler outputs, the balance point at typical was 3.27 ps with
the latch preset to Q low and -0.95 ps with Q high (standalone runs of the bbpd bench deck,
schematic). A decision-time run 1 ps on the late side of the balance point, started with
Q high, decided early.

2. Cause
========

Each sampler output drove one NAND input directly. The gate capacitance that a NAND input
presents depends on whether the series device below it is on, which is set by the other
latch output. OD and ODB therefore saw different loads whenever the latch held a decision,
which gave the detector 4.2 ps of hysteresis.

3. Fix
======

Each sampler output now drives one inverter, whose load is the same in either latch state,
and the inverters set a NOR latch. The balance points with the two presets agree to within
1 fs at typical. The bbpd bench starts every decision-time run with the latch in the
opposite state, so a returning hysteresis shows as a wrong decision, which is an error.
