.. ==========================================================================
.. loop-read-swing-settling.rst  DCO reads taken inside the swing's settling
.. ==========================================================================

============================================
DCO reads taken inside the swing's settling
============================================

1. Symptom
==========

In the whole CI run of commit 3cf8045 (clean clone, extracted core) the ten-cycle
transistor run at fast failed its fall rule, and loop.locked was 0 at fast. Its error went
from +19.43 ps to -9.85 ps, a fall of 9.58 ps against the 9.71 ps that the rule needs, and
its DCO ran 0.527 MHz above 3.2 GHz before its first feedback edge. The same bench had
passed at fast with a fall of 11.53 ps before the settled swing's gate search changed
(commit 20160b0), which moved the fast read by 0.17 MHz. Over earlier runs the closed
loop's DCO ran 0.07 to 0.42 MHz above its reads, with the cause not found (failure note
on the fast transistor run lost with a closer gate landing).

2. Cause
========

Two runs of that CI run's decks at fast were made by hand (ngspice, commit 3cf8045,
extracted core):

- The transistor run's deck to 200 ns with the tail gate, tail diode, IDCO, the varactor
  bias and the supply saved. The gate sat within 0.1 mV of 0.5320 V and IDCO, VL and the
  supply were flat from 117 ns on, while the DCO at band 17 fine 49 ran 0.58 to 0.65 MHz
  above 3.2 GHz from 127 to 167 ns.
- The read of band 17 fine 49 (loop_dco_b17_f49) run to 80 ns in place of 4.5 ns. From
  10 to 80 ns it held 3.200538 GHz within 0.02 MHz in every 16-cycle window. Over the read
  window of the bench, 2 to 4.5 ns, the same run gives 3.200321 GHz, 0.22 MHz lower.

The read starts the tank from an .ic whose kick is a fixed share (KICK_SHARE, 0.106) of the
settled swing. At fast the first cycle then swung 1.026 V against 0.957 V settled, at typ
about 4% high and at slow 2 to 3% low (the CI run's read records). The swing settles with
a time constant near 1.2 ns, and the frequency follows the swing, so a read from 2 ns sat
up to 0.22 MHz below the tank's own frequency at those codes. The warm integral, which the
band search takes from the read at its nearest code, was therefore about 0.3 unit low at
fast. In gear 1 the run then drifted by about 1.6 ps a cycle on top of its correction, and
it overshot the balance point by nearly half its first error.

3. Fix
======

The short runs of the settled swing, which already land the tail gate on the diode's mean,
now also scale the kick by the read window's swing over that of the first two cycles, until
the two agree within 1% (KICK_WITHIN). Every later read of the bench starts from that .ic.
This takes one more 4.5 ns run at typ. The pass rule of the transistor run is unchanged.

With this change alone (commit 19c71db, signoff sim of bench loop at each corner,
extracted core, one corner a run) the kicks came to 0.1003, 0.1039 and 0.0985 at typ, slow
and fast. The fast warm integral rose from 49.47 to 49.69. The transistor run passed at
every corner, with falls of 16.23, 16.30 and 13.60 ps against 9.41, 9.03 and 9.74 ps needed,
and the DCO 0.061, 0.140 and 0.361 MHz above 3.2 GHz before its first feedback edge.
The whole CI run of commit 7f83c28 (clean clone, empty HOME) gave the same figures, with
loop.locked 1 and the settling run's lock rise at cycle 142 at every corner, and passed.
