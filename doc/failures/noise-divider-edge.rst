.. ==========================================================================
.. noise-divider-edge.rst  divider edge read before the divider had started
.. ==========================================================================

=================================================
Divider edge read before the divider had started
=================================================

1. Symptom
==========

At the slow corner the dividers source read 21 us rms, from a slope of IP - IN of
3.6e-8 V/ps, while the same run at typical read 50 fs for lesca_div2 at 11.9 mV/ps.

2. Cause
========

The slope and the held clock and input voltages of lesca_div2 were taken at the first
rising crossing of IP - IN from 1.2 ns, before the first kick. At the slow corner the
divider has not started to toggle by then, and a small wiggle of its balanced outputs
crossed zero first.

3. Fix
======

The divider edge is now taken at the first rising crossing from 1 ns after the last kick,
about 30 ns into the run, and the run fails unless IP - IN swings by at least 0.2 VDD
there.
