.. ==========================================================================
.. strobe-long-pmos.rst  longer strobe PMOS lost the slow corner
.. ==========================================================================

=======================================
Longer strobe PMOS lost the slow corner
=======================================

1. Symptom
==========

With every matched device of lesca_cml2cmos drawn as one instance, longer PMOS were tried
to cut the length mismatch that dominates the quadrature error. Each version that
lengthened the PMOS gained at typical and lost at slow. With the first stage at L 0.26 um,
the worst case over 30 samples fell from 4.15 to 3.25 deg at typical and rose from 4.61 to
5.61 deg at slow. With the output and cross-coupled PMOS at L 0.2 um as well, two of the
first five slow samples stopped a strobe, so that the quad bench could not measure them, and
a third gave 80 deg. With every PMOS at L 0.2 um, one of the first six slow samples lost a
strobe edge and another gave 73 deg.

2. Cause
========

A PMOS at L 0.26 um carries about half the current of one at 0.13 um for the same width, so
it must be twice as wide and has four times the gate area. The first stage then drives a
heavier load and its output edges become slower. The delay from CKP to STB0 rose from 223
to 277 ps at typical and from 297 to 358 ps at slow, where the inverters have the least
overdrive. The mismatch of each stage acts on a longer delay, which undoes the gain from
the smaller length term. Where the output PMOS was long as well, the output stage could no
longer follow a first stage that did not reach the rails at slow.

3. Fix
======

No sized version met the row at every corner, so the buffer keeps its sizes with PMOS at
L 0.13 um, whose worst case over the three corners (4.61 deg at slow) is the lowest found.
The attempts are recorded in the lesca_cml2cmos datasheet (section 5). The quadrature row
stays open.
