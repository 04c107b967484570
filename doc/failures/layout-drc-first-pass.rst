.. ==========================================================================
.. layout-drc-first-pass.rst  first DRC errors of the drawn core
.. ==========================================================================

=================================
First DRC errors of the drawn core
=================================

1. Symptom
==========

The first run of ``signoff run signoff/lesca_dco_core.toml --only drc`` on the drawn
lesca_dco_core gave two rules: M2.c1 (Metal2 endcap over Via1) five times at x -28.14 um,
one in each driver row, and TM1.b (TopMetal1 space or notch of 1.64 um) seventeen times at
y 0.665 um above the cross pair.

2. Cause
========

The GB track of each driver started at the gate pad of the second inverter, so the Via1 on
the drain of the first inverter's NMOS, 2.5 um further left, had no Metal2 over it beyond
its own 0.48 um landing pad. Above the pair, the TopMetal1 pads of the 18 drain via stacks
reached 0.21 um below the OUTP TopMetal1 area and left 0.32 um gaps between each other.

3. Fix
======

The GB track now starts at that drain, and the OUTP TopMetal1 area above the pair starts at
the bottom of the pads. No device or size changed. The next run had no DRC error.
