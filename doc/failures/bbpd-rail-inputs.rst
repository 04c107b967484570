.. ==========================================================================
.. bbpd-rail-inputs.rst  sampler stuck with one input device off
.. ==========================================================================

==================================
Sampler stuck after a late edge
==================================

1. Symptom
==========

In the first bisection of the bbpd bench at typical, a run 1.26 ps from the balance
point left OD and ODB at 0.77 V and 0.58 V for about 500 ps before the latch resolved,
and the run ended with no decision (standalone run through the bench code, schematic).

2. Cause
========

D and DB are full-swing CMOS edges, so DB reaches 0 V about 50 ps after the edge and the
input device on the DB side turns fully off. Once that happens the regenerative NMOS on the
ODB side has no path to the tail, and a decision that had started towards ODB cannot
complete. The sampler then rests at a half-way point until leakage and the D side pull it
the other way.

3. Fix
======

Two NMOS devices gated by CK (XM11 and XM12, 0.5 um) connect DI and DBI to the tail. They
carry the same current on both sides, so they do not move the balance point, and both
regenerative devices keep a path to ground after the input edges. The bbpd bench covers the
case, because its bisection closes to under 1 fs at every corner and a run with no
decision is an error.
