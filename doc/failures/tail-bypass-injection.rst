.. ==========================================================================
.. tail-bypass-injection.rst  gate step from the bypass switch order
.. ==========================================================================

=====================================
Gate step from the bypass switch order
=====================================

1. Symptom
==========

With both PMOS halves of the bypass switches driven from BYPB, the tail gate rose by about
1 mV in the last few ns before the bypass opened. The tail current rose by 0.6% at typical
and 0.8% at fast from 20 ns before the opening to 5 ns after it (standalone run of lesca_bias and lesca_dco_tail
with TAIL held, 20 ps time step, schematic). A 1 ns time step had hidden the cause behind
trapezoidal ringing on the diode node.

2. Cause
========

BYPB rises one gate before BYP falls, so the PMOS halves turned off first. Their channel
charge and overlap coupling lifted the diode node and the gate together, and the NMOS
halves opened before the diodes could take the charge back out of the 13 pF capacitor.

3. Fix
======

The PMOS halves and the boost enable XMP5 are driven from BYPD, one inverter after BYP, so
the two halves of each switch open within one gate delay and their charges cancel in
part. The step at the opening fell to -0.09% at typical in the startup bench, with the
single-phase boost of that time.
