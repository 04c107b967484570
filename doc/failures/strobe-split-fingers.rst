.. ==========================================================================
.. strobe-split-fingers.rst  strobe matching taken from split instances
.. ==========================================================================

===========================================
Strobe matching taken from split instances
===========================================

1. Symptom
==========

The quadrature figure of the strobe path followed the number of instances each device was
drawn as. In the standalone deck of the lesca_cml2cmos datasheet, 8 PMOS instances gave
0.98 ps of delay spread and 16 gave 0.76 ps, with the same total widths. The quad bench gave
a worst case of 3.32 deg at typical over 30 samples.

2. Cause
========

The kit draws the length and width mismatch of a MOS device (2 nm and 4 nm one sigma) once
for each instance, whatever its size. lesca_cml2cmos drew each PMOS as 16 separate
instances and each NMOS as 4, so the length term, the largest for a PMOS at L 0.13 um, was
averaged over the instances and its spread divided by 4 with no change in silicon. An
extraction of the drawn device would have taken it back.

3. Fix
======

Each device of lesca_cml2cmos is one instance with its fingers given as m, which keeps the
junction areas of the separate instances. Without mismatch the quad bench prints the same
figures as before. The worst cases over 30 samples rose from 3.32, 3.46 and 2.66 deg to
4.15, 4.61 and 3.81 deg at typ, slow and fast, which are the figures the row now carries. A
test fails a matched block (lesca_cml2cmos, lesca_div2) in which one device is written as
parallel instances.
