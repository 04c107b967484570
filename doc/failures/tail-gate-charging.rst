.. ==========================================================================
.. tail-gate-charging.rst  slow charging of the filtered tail gate
.. ==========================================================================

=====================================
Slow charging of the filtered tail gate
=====================================

1. Symptom
==========

The first version of the 13 pF tail filter had a plain switch across the filter resistor
(NMOS 8 um and PMOS 8 um) and no boost. With the bypass opening 214 ns after EN at slow,
the gate was still 3.7 mV below the diode when the switch opened, and the tail current
kept rising by about 1% over the next microsecond as the gate crept up through the
filter (standalone run of lesca_bias and lesca_dco_tail with TAIL held at 0.6 V, schematic).
At typical the gap was 0.9 mV.

2. Cause
========

The 13 pF gate capacitor is charged by the 100 uA mirror branch alone, and its settling
constant is the capacitor times the diode impedance of XMN1 plus the switch resistance.
Both switch halves sit near 0.6 V with little overdrive at slow, so the constant was
about 30 ns there, too slow for the 0.3 us DCO wait.

3. Fix
======

For the first part of the bypass, a copy of the input branch four times wider (XMP4, XMP5)
and a diode four times wider (XMN2) are joined to the diode node, so the capacitor charges
at 500 uA through one fifth of the diode impedance. The current density in the diodes is
the same with and without the boost, so the diode voltage moves little when the boost is
removed, and the bypass stays closed for about 0.1 us after that on XMN1 alone. The
switches were widened to 16 um (NMOS) and 24 um (PMOS). The gate is now within 0.2 mV of
the diode 20 ns before the bypass opens at every corner (same standalone runs).
