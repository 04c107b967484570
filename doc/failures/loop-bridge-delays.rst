.. ==========================================================================
.. loop-bridge-delays.rst  default delays of d_cosim and node clashes
.. ==========================================================================

==========================================
Default delays of d_cosim and node clashes
==========================================

1. Symptom
==========

The first behavioural loop released the divider 1 ns after the falling edge of clk_ref,
and the first feedback edge landed 1.1 ns late. Before that, the behavioural divide-by-16
stopped the operating point with "timestep too small".

2. Cause
========

d_cosim delays its outputs by its delay parameter, 1 ns by default, like the other XSPICE
digital models. The stand-ins named internal event nodes after their ports in another case
(ck against CK, s0 against S0), and SPICE names are not case sensitive, so an event node
and an analog port were the same net.

3. Fix
======

The logic model carries delay=1p, and the clock-to-output delay of the logic is a d_buffer
of 150 ps with explicit rise and fall delays. Every bridge has its delays set. Internal
event nodes of the stand-ins have names of their own.
