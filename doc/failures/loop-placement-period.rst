.. ==========================================================================
.. loop-placement-period.rst  reference placed from the strobe period
.. ==========================================================================

=======================================
Reference placed from the strobe period
=======================================

1. Symptom
==========

The first transistor run with the reference placed inside the run (typical, band 15,
integral 16.27, schematic) asked for a first error of 20 ps and got 24.45 ps, close to the
5 ps tolerance. The run stopped on the first feedback edge and predicted the second from
the STB0 period over the six cycles after DIV_RST_N rose.

2. Cause
========

The six strobe cycles after the release lasted 3.74800 ns, which predicts a feedback period
of 9.99467 ns. The feedback period that followed was 9.99949 ns. The difference is about
1.5 MHz of DCO frequency, more than two fine units, so it is not the modulator's dither
alone. The cause was not isolated. The strobe cycles right after the release, when
lesca_div16 starts to count and loads STB0 and the supply, do not give the period of the
cycle that follows.

3. Fix
======

The second feedback edge is now predicted one reference period after the first. The warm
integral comes from settled reads and gives 3.2 GHz, so the feedback period at the warm code
is 10 ns within the residue of the DCO settling and the modulator's dither.
