.. ==========================================================================
.. strobe-single-ended-chains.rst  strobe phases timed by single-ended chains
.. ==========================================================================

=============================================
Strobe phases timed by single-ended chains
=============================================

1. Symptom
==========

The first cut of the strobe path had four single-ended buffers, each an AC-coupled,
self-biased inverter followed by three inverters. It gave 5.5 to 8.8 deg of quadrature
error worst of 30 mismatch samples a corner, against 2 deg. Doubling every width gave
little (3.6 ps of delay spread against 4.3 ps).

2. Cause
========

Each phase was timed by one chain alone, and the first gates saw the slow edge of the CML
output, so the threshold and current mismatch of a few small devices set each edge. The
kit also draws its length mismatch (2 nm one sigma) once for each instance, whatever its
width. A PMOS at L 0.13 um changes its current by 2.1% for 2 nm, so a wide PMOS drawn as one
instance keeps its spread at any width.

3. Fix
======

The strobe path is now differential from lesca_div2 to the strobe pins, with one
lesca_cml2cmos for I and one for Q. Each has two stages a side, cross-coupled at the
outputs, every device drawn as separate fingers and the first NMOS at L 0.26 um. The worst
error at typical fell from 7.1 to 3.3 deg over 30 samples. The row is still missed, and
the attempts and their figures are given in the lesca_cml2cmos datasheet.
