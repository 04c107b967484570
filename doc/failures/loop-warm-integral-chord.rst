.. ==========================================================================
.. loop-warm-integral-chord.rst  warm integral from the chord of the fine bank
.. ==========================================================================

=============================================
Warm integral from the chord of the fine bank
=============================================

1. Symptom
==========

The loop bench's transistor run at slow (band 9, integral 40.51, schematic) was placed at
16.6 ps, crossed zero in the fourth cycle and ended at -11.4 ps, so its error fell by
5.2 ps where half the gear-1 correction is 8.3 ps. The fitted gain (2.08 ps a cycle a
unit against 1.89) and the count were good, and the mean change of error was -2.8 ps a
cycle. At typical the error likewise ran past zero to -5.4 ps.

2. Cause
========

The warm integral was interpolated on the chord between the settled reads at fine 0 and
64. The bank is not linear. At slow, band 9, a read at code 41 gave 3.200267 GHz, where the
chord gives 3.199705 GHz, so the DCO at the warm integral ran about 0.6 MHz fast. In the
last five cycles the loop held codes 41 and 42 and drifted by -1.8 and -0.2 ps a cycle,
which puts its 3.2 GHz point near code 42.1, 1.6 units above the warm integral.

The other 0.4 MHz was not isolated. Three candidates were measured at slow. The tank still
settles from its restart during the run (about +0.4 MHz 100 ns after the enable at
typical). Releasing the divider and clocking the reference in the fixed-code run raised the
read by 0.07 MHz. The mean time step of the loop run and of a fixed-code read differ by
under 1%, worth about 0.03 MHz.

3. Fix
======

The band search reads the DCO once more at the code nearest the chord's integral and
moves the integral by that read's miss over the chord gain.
The integral at slow became 41.44, and the rerun of the loop bench there ended at -2.2 ps
with a fall of 20.7 ps against 18.9 ps predicted. At typical the integral moved from 16.27
to 16.55 and the last error from -5.4 to -3.4 ps.
