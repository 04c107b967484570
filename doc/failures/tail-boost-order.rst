.. ==========================================================================
.. tail-boost-order.rst  tail dip at the end of the boost
.. ==========================================================================

==================================
Tail dip at the end of the boost
==================================

1. Symptom
==========

In the first version of the two-phase bypass, the tail current fell by about 4% at slow
when the boost ended, 90 ns after EN, and was still 4% low at the end of the start-up
run (220 ns), so the DCO swing that the startup bench judged was low as well
(signoff sim signoff/lesca.toml startup --corner slow, schematic).

2. Cause
========

XMP5, the boost current, and XMS4, the PMOS half of the boost switch, were both driven
from BSTB and turned off one gate before the NMOS half XMS3. For that gate delay the boost
diode XMN2 stayed on the diode node without its current and pulled it 14 mV down, with CF
still on it through the bypass. The diode node then had to recharge CF through XMN1 alone.

3. Fix
======

XMP5 is driven from BSTD, one inverter after BST, so the boost diode leaves the diode node
before its current is removed. The gate is within 2 mV of the diode at the end of the boost
at slow (standalone run of lesca_bias and lesca_dco_tail with TAIL held, schematic).
