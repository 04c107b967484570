.. ==========================================================================
.. drift-relock.rst  no relock after temperature drift
.. ==========================================================================

====================================
No relock after temperature drift
====================================

1. Symptom
==========

In the behavioural loop of ``tests/logic/tb_loop.sv`` a cold start whose preset landed at
code 6 in band 16 locked at 3.2 GHz. The DCO frequency was then lowered by 10 MHz over
200 us, as a die warming after a calibration at -40 C would do. The integral reached 0
after about 6 units, lol rose, and the loop never locked again. It logged 67 losses at the
rail and ended at 3.1938 GHz with the fine code at 0.

A faster fall of 40 MHz over 200 us, from a preset at code 30, also never relocked. Every
loss there was a slip, 92 in all, and the loop ended at 3.1634 GHz in band 16.

2. Cause
========

The preset window of 4..60 accepted a code only 4 units from the rail, so a drift of a few
megahertz used up the fine range. Auto-restart then repeated fine acquisition in the stored
band, which could no longer reach 3.2 GHz, and never returned to the band search.

A slip restart reloaded the stored preset as well. After a drift of more than 16 units the
preset was out of reach of gear 0, so each pass ended in another slip before the integral
could reach a rail.

3. Fix
======

The preset is accepted only inside m..64 - m, with the margin m a register field (LOCK_WINDOW
[15:12], 10 at reset). A loss with the integral at a rail now restarts the band search, and a
loss by a slip or the state test restarts acquisition from the present integral. The same
10 MHz fall from a preset at code 5 in band 16 (with m = 4 written to keep that preset)
now relocks in band 14 at code 50 after one band search, and the 40 MHz fall relocks in
band 14 after two. With the reset margin the code-5 preset moves to band 15. The cases are
kept in ``tests/test_logic.py`` (test_loop_case[drift_preset5], [drift] and [preset5]), and
the first two fail on the earlier RTL.

With the band hop in tracking, the 10 MHz fall from code 5 no longer reaches a rail, so case
drift_preset5 now writes the hop threshold to 0 to keep the rail rule under test.
