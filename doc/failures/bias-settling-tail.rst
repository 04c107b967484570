.. ==========================================================================
.. bias-settling-tail.rst  slow settling of the bias core
.. ==========================================================================

==============================
Slow settling of the bias core
==============================

1. Symptom
==========

The first cut of lesca_bias, with every core and output device at L 1 um, settled to
within 2 % of its final IDCO current 6.6 ns after EN at typical, but 30.5 ns at slow and
16.8 ns at fast (signoff sim signoff/lesca.toml startup, each corner, schematic). At fast
the current overshot to 150 uA before it fell back to 111 uA (standalone run of the bias alone
with diode loads).

2. Cause
========

The start-up device turned off within a few ns at every corner. What remained was the
settling of the beta-multiplier loop itself. VN carried about 65 um2 of gate (MN1, MN2 and
both outputs at L 1 um), charged by a 25 uA branch, and the loop gain of the core near its
operating point made that pole slower still at 125 C.

3. Fix
======

The core and output devices were moved to L 0.5 um at the same W/L, which cuts the gate
area on VN by four, and RS was shortened from 29 um to 26 um to restore 100 uA. The
startup bench then gave 10.2 ns at typical, 14.8 ns at slow and 6.7 ns at fast, and standalone
runs of the bias alone showed no overshoot at fast. The bench prints the settling time at
every corner.
