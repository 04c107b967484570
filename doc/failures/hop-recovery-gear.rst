.. ==========================================================================
.. hop-recovery-gear.rst  lock lost after a band hop in gear 1
.. ==========================================================================

==================================
Lock lost after a band hop
==================================

1. Symptom
==========

The first band hop recovered in gear 1 for 32 updates and then returned to tracking. In
the behavioural loop of ``tests/logic/tb_loop.sv`` (cases hop_up and hop_down, 16 MHz drift
over 200 us) the measured band step of 27.4 units, against a true 29.8, gave a phase error
of 535 ps across the hop. With the band step forced to 20, 23, 26, 33, 36 and 39 units, every
run lost lock once through the state test, with phase errors of 1.25 to 1.9 ns.

2. Cause
========

The band step comes from frequency counts, and one count at W = 128 is 1.56 MHz, or about
2.4 fine units at typical. S is the ratio of two count differences, each good to about two
counts, so it can be several units off. After a hop the integral is off by that error.
Gear 1 moves the integral about one unit in its 32 updates, plus the proportional step that
the mean of y keeps at the shift, and the rest is left to the tracking gain of one LSB an
update. The phase walks while that gain slowly removes the rest, and an error of about 3.5
units carries it more than two divider states from the rise state.

3. Fix
======

The hop now recovers in gear 0 for 128 updates and then gear 1 for 32, as acquisition does,
without resetting the divider. With S forced to 20, 26, 36 and 39 units, both hop cases held
lock, with a worst phase error of 338 ps. Recovery in gear 1 alone stays available through
CONTROL bit 7, and case hop_gear1 runs it with the measured S.
