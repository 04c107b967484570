.. ==========================================================================
.. lock-single-slip.rst  lock held over a one-state slip
.. ==========================================================================

================================
Lock held over a one-state slip
================================

1. Symptom
==========

In the loop model a single swallowed STB0 cycle at cycle 600 of a warm start in lock
(case slip_single_slow, seed 311) left locked high to the end of the 3000-cycle run. The
time error was 625.7 ps after the slip and still 298.81 ps over the last 100 cycles. The
same slip on the fast table did the same, and on the typical table it was caught with seed
311 and missed with seeds 312 to 314.

2. Cause
========

A swallowed STB0 cycle moves the feedback by one Johnson state. The slip test accepts a
change of 1 and the state tolerance is 2, and the balance window ran only before lock. In
lock the synchroniser samples the state within its 5 ps aperture, so the index reads 7 or
8 at random and 6 or 7 after the slip. The slip was caught only when the index went from 8
to 6 in one cycle, which depends on the random pick and not on the table.

A first fix declared a loss when a window in lock leaned by more than three tolerances (48
of 64). The behavioural hop_up case then lost lock at 65.7 us in a 16 MHz drift, where
tracking leaned by 50, and the first window after a band hop had every decision of one
sign.

3. Fix
======

Two tests were added to the lock detector. Two nonzero index changes in a row with the
same sign are a loss (the walk test), because a flickering index can only alternate
between two neighbours. Four windows in a row after lock with every decision of one sign
are a loss (the lean test), which covers a slip with a steady index. The slip cases on the
three tables now raise lol 4 to 6 cycles after the slip and relock in the stored band.
