.. ==========================================================================
.. layout-dummy-substrate-join.rst  dummy bias ends tied through the substrate
.. ==========================================================================

==========================================
Dummy bias ends tied through the substrate
==========================================

1. Symptom
==========

The first LVS run of the drawn lesca_dco_core stopped before the netlist comparison:
the four bias resistors of the two dummy columns (at x 5 and 325 um, y -54.4 and 50 um)
reached the rest of their net only through the well or substrate.

2. Cause
========

The far ends of the dummy columns' resistors were tied to VSS by a substrate tap beside
each contact head, with no metal to the VSS line. The extraction joins such a tap to VSS
through the substrate, which LVS refuses as a connection and which would leave the node
to the substrate resistance in silicon.

3. Fix
======

Each of those heads now has a Metal3 riser in its column down or up to the VSS line over
the switches. The taps were kept. The schematic took the two dummy columns as
lesca_bank_unit instances with G, GB and the body on VSS, and the next run matched with
202 devices and 87 nets on both sides.
