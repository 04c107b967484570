.. ==========================================================================
.. loop-warm-start-enables.rst  DCO stops during the warm start
.. ==========================================================================

===============================
DCO stops during the warm start
===============================

1. Symptom
==========

The first whole transistor loop runs, started with the tank swinging, showed time errors
of -1.7 ns and then +4.3 ns at the first two feedback edges. The tank swing fell from
0.75 V to zero within 5 ns, and STB0 toggled at 2.7 GHz with no DCO signal.

2. Cause
========

lesca_loop_cosim holds every output low until the internal reset of lesca_ctrl releases,
and lesca_ctrl keeps bias_en and dco_en low in its IDLE state until the control register
is written. BIAS_EN and DCO_EN are therefore low for the first four reference cycles of a
warm start. The tail switches off, the tank rings down in a few ns, and lesca_div2 free
runs on its own until the DCO restarts from numerical noise about 30 ns after DCO_EN rises.
The tail's gate filter (about 24 ns) also has to charge again. lesca_div16 is released
during this start-up and counts a short first cycle, so the loop starts several ns off.

The d_cosim outputs also read zero at the operating point, whatever the wrapper drives,
because d_cosim delays every output event by its delay parameter. The operating point of
a deck therefore always has the bias and tail switched off.

3. Fix
======

Two parts are needed:

- lesca_loop_cosim holds bias_en and dco_en high from reset on when the warm-start input
  is set. The runs recorded in the swap record and the loop datasheet were made before
  that change landed, with a scratch build of the wrapper that ORs both enables with the
  warm-start input in the same way.
- the loop bench takes the operating point of lesca_pll with both enables high and the
  warm codes, and starts the nodes of lesca_bias and of the DCO tail from it with .ic.
  The .ic is limited to those nodes, because an .ic on nodes inside kit devices made the
  first time point singular.
