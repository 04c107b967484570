.. ==========================================================================
.. dco-startup-margin.rst  DCO start-up margin at the slow corner
.. ==========================================================================

=================================
DCO start-up margin at slow
=================================

1. Symptom
==========

The first cut of lesca_dco_core had a cross-coupled pair of 64 um a side. Started from a
3 mV differential offset at the slow corner, band 31 and fine code 64, its envelope grew
with a time constant of 2.3 ns and took about 7 ns to reach 0.22 V (standalone run, schematic).

2. Cause
========

The envelope growth rate gives the net negative conductance, 1.9 mS against about 4.5 mS
of tank loss at 2.7 GHz, so the pair supplied only 1.4 times the loss. At 1.9 mA a side,
125 C and 1.14 V the 64 um device runs at gm/ID near 8.8 and gives about 17 mS at DC,
less once its output conductance and the tail node are included. The coil resistance is
fixed by its Q of 10, so the loss cannot be reduced at the lowest band.

3. Fix
======

The pair was widened to 128 um a side (ng 32), which lowers the current density to about
17 uA/um and raises gm/ID to 11, and the tail ratio was raised from 40 to 44. The same
start now grows with a 1.1 ns time constant, a gain margin of about 1.9. The added pair
capacitance was taken back out of the fixed MIM, which went from 17.5 to 16.7 um a side.
The dco bench at the slow corner covers the case, because every run there starts from a
kick and must reach a steady swing within 0.8 ns.
