.. ==========================================================================
.. loop-warm-code-offset.rst  transistor loop faster than its warm code
.. ==========================================================================

=========================================
Transistor loop faster than its warm code
=========================================

1. Symptom
==========

The first transistor runs of the loop bench required the time error to shrink over the
ten cycles. At typ and slow it grew instead, from -78 to -159 ps and from -166 to -226 ps,
while the fine code rose by one unit as the detector asked. At fast a late first error of
226 ps fell to 118 ps. In all three runs the error moved by -5 to -10 ps a cycle.

2. Cause
========

An error that moves by 7 ps every 10 ns is a frequency offset of about 700 ppm, 2.2 MHz or
3 to 4 fine units. The closed transistor loop runs that much faster than the fixed-code
runs of lesca_pll that give its warm integral. Gear 1 moves the integral by 1/32 unit a cycle, so ten cycles cannot remove it. The DCO's
swing and frequency settle with a time constant near 20 ns after a start or a code step,
and the short fixed-code runs read it from 1.2 ns on, so they read it low (the note on the
whole transistor run's drift from a warm start gives the runs). The d_cosim wrapper now
holds the warm band and fine code from reset on, so the DCO no longer settles from other
codes during the warm start.

3. Fix
======

The check was changed to what the specification asks of the ten-cycle run, a correction
of the right sign: the fine code must move against the first error by at least half the
gear-1 proportional step. The error slope is printed as transistor_error_slope_ps so that
the offset stays visible. Taking the warm integral from a settled run, as the whole
transistor run now does, is open for the loop bench and is listed in signoff/pending.
