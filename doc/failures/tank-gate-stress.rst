.. ==========================================================================
.. tank-gate-stress.rst  gate oxide stress of the tank devices
.. ==========================================================================

=================================
Gate oxide stress on the tank
=================================

1. Symptom
==========

At the fast corner, band 0, the varactor gates reached 1.83 V against their channel and
the off bank switches 1.66 V against their gate, both above the 1.65 V that the kit allows
for thin-oxide devices (SG13G2 process specification, sections 2.1 and 2.2). The figures come
from a standalone 30 ns run of the schematic from an .ic kick, fine code 64.

2. Cause
========

The tank swings about VDD with up to 0.58 V a side at band 0, fast. A varactor unit that
is on had its control node pulled to VSS, so its gate saw VDD plus the swing. An off bank
switch has its two nodes biased at VDD through 40 kohm and AC-coupled to the tank, so they
swing about VDD by about 0.4 V while its gate was held at VSS.

3. Fix
======

The low level of both was raised to about VDD/4 with kit rppd dividers and a 1 pF cmim
decoupling capacitor each. The varactor drivers now pull down to VL, which lesca_dco
makes once for the 64 units, and the bank's second drivers pull the gates of off switches
down to GL, made inside lesca_dco_core. An on varactor still sees 0.35 V or more of gate
drive at the bottom of the swing, and an off switch stays off by at least 0.5 V. The
stress bench holds every thin-oxide device on the tank to 1.65 V at band 0 and 31, both
fine ends, at every corner.

With the channel at VL an on unit has less gate drive near the bottom of the swing, and the
fine step at typical fell from 0.632 to 0.567 MHz, which left the fine range at 1.83 band
steps against the 2 that the tank budget asks at typical. The varactors were widened from
0.5 to 0.6 um, which gave 0.633 MHz and 2.04 band steps (dco bench, typical).

The first VL divider, 30 kohm over 10 kohm, recovered with a 7.5 ns time constant. When
many units turned on at once, VL rose by up to 0.17 V and read 13 MHz high for several ns,
so it was cut to 6 kohm over 2 kohm (1.5 ns).
