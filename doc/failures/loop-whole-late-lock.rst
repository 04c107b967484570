.. ==========================================================================
.. loop-whole-late-lock.rst  late lock of the whole transistor loop
.. ==========================================================================

======================================
Late lock of the whole transistor loop
======================================

1. Symptom
==========

The whole transistor loop at typical (``make loop-whole`` at commit 11c8462, schematic,
band 14, integral 42.30, first error 30.4 ps) shifted to the tracking gear at cycle 32, and
its lock output rose only at cycle 288. The run stops at 300 cycles, so the lock output was
not high through 60 cycles and locked was 0. The error was within 5 ps from cycle 125 on and
within 2.4 ps over the last 60 cycles.

2. Cause
========

Gear 1 handed over to tracking after a fixed 32 updates, loading the mean of its last 16.
With a 30 ps start error those 16 updates still belong to the pull-in, so their decisions
are mostly of one sign and the mean is not the code that holds the phase. The integral
entered tracking about 0.13 units off. The tracking Ki of 1/512 unit a cycle takes about 65
cycles to remove that, and in that time the error ran out to about -8 ps (cycles 60 to 124),
so the first lock windows failed their early-late balance.

The DCO's 0.42 MHz offset from the frequency its warm integral predicts, which an earlier
version of this note named as the cause, is 0.66 fine units. The integral of gear 1 moves
1/32 unit an update and removes it in about 21 updates, well inside gear 1.

The logic bench's model, run on the RTL of commit 1d77717 with the typical table, a warm
start 0.5 MHz above 3.2 GHz and a first error of 30 ps (case warm_offset_up_0p5mhz),
repeats the transistor run. Tracking started 33 cycles after the first feedback edge with
the integral 0.161 units low, the error reached 7.4 ps, and the lock output rose 288 cycles
after the first edge. With the DCO 0.5 MHz below (case warm_offset_down_0p5mhz) the
integral was 0.328 units low and the lock rose after 352 cycles.

3. Fix
======

Gear 1 now runs its gear1_cycles updates of pull-in and then a window of 32 updates, summing
I + (Kp + Ki) e. It hands over only when the window holds 13 to 19 early decisions of 32.
Otherwise another window of 32 follows, three more at most, after which the mean is loaded
anyway so that the loss checks of tracking still act at a rail. The attempts were run on the
logic bench's model (noiseless, typ, slow and fast tables) over 45 warm starts: the DCO
0.5 MHz above, 0.5 MHz below and on 3.2 GHz at the warm codes, each with first errors of
-30, -15, 0, 15 and 30 ps. The residue is the integral four cycles after the shift less its
mean over cycles 900 to 1200, and the lock rise is counted from the first feedback edge.
The attempts were uncommitted edits of the RTL of commit 1d77717, and the last is the
committed one.

.. table:: Gear-1 hand-over attempts over 45 warm starts

   ================================================  ==============  ==============  =============
   Hand-over                                         Residue worst   Residue mean    Lock rise
                                                     (units)         (units)         worst, mean
   ================================================  ==============  ==============  =============
   After 32 updates, mean of 16 at half Kp           0.356           0.144           672, 242
   Window of 16 at half Kp, 7 to 9 early, 7 more     0.264           0.117           450, 242
   Window of 64 after pull-in, half Kp, 28 to 36     0.081           0.031           290, 220
   Window of 64 after pull-in, full Kp, 28 to 36     0.097           0.028           354, 217
   Window of 32 after pull-in, full Kp, 13 to 19     0.110           0.037           259, 173
   ================================================  ==============  ==============  =============

A window of 16 cannot balance its decisions to better than about 2 in 16, which is 0.125
unit at the gear-1 Kp of one unit, and it still ends inside the pull-in after a fixed 32
updates. The longer windows start after the pull-in and reach a residue of a few
hundredths of a unit. The window of 32 was kept because it hands over earlier. The rest of
the lock rise is the phase that gear 1's limit cycle leaves at the shift, up to about 5 ps,
which the tracking Kp walks back at 0.12 ps a cycle, so the first lock window after the
shift often fails and lock comes with the second.

The logic bench holds both 0.5 MHz cases to a lock rise within 240 cycles of the first
feedback edge, because the whole transistor loop runs at most 300 cycles and must hold lock
through its last 60. Both cases fail on the RTL of commit 1d77717 and rise after 162 and 129
cycles on the new RTL. The cold starts of the logic bench lock at 12.23 to 13.51 us against
11.90 to 13.82 us before. A warm start in the wrong band loses lock later, because each
attempt now spends up to 164 updates in gear 1, and the eight warm_band cases lock at 16.89
to 21.07 us against 14.91 to 16.86 us before. The whole transistor loop has not been run on
the new RTL.
