.. ==========================================================================
.. restart-stale-sum.rst  stale averaging sum after a restart
.. ==========================================================================

=====================================
Stale averaging sum after a restart
=====================================

1. Symptom
==========

In the behavioural loop of ``tests/logic/tb_loop.sv`` (case slip_post_hop) a slip was forced
at update 121 of the gear 0 that follows a band hop. On the earlier RTL the integral jumped
by 22.3 units at the next gear shift, far beyond the 2 units that the case allows.

A first fix reloaded the stored preset on every restart and updated it only while locked
was high. The 40 MHz drift case (case drift) then ended unlocked at 3.1903 GHz, because each
restart went back to the same stale preset and the loop never gained ground on the drift.

2. Cause
========

A restart in the stored band cleared neither the averaging sum of the filter nor the residue
of the modulator, so the sum kept the values of the gear that the slip interrupted, and the
next shift divided 24 values by 16. The shift itself was not clamped.

3. Fix
======

Every restart clears the averaging sum, the residue and dither of the modulator, the
frequency counter and the gear counter, and the mean that the shift loads is clamped to 0 and
64 units. A restart reloads the stored preset, which follows the integral on every update in
the tracking gear and while locked is high, except on the update that raises the loss. The
slip_post_hop case now shows a largest integral step of 0.17 units, slip_lock reloads
30.010 units after a slip at 30.014, and the drift case relocks in band 14.
