.. ==========================================================================
.. div2-balanced-start.rst  divider held at its balanced point
.. ==========================================================================

=====================================
Divider held at its balanced point
=====================================

1. Symptom
==========

In a transient without mismatch, lesca_div2 gave no output. IP, IN, QP and QN stayed equal
for the whole run while the clock was running.

2. Cause
========

The operating point of the ring of two latches is the balanced one, with every output at
the same voltage. A noiseless simulation of a symmetric circuit has nothing to move it
away. A real divider, or a run with mismatch, leaves it at once.

3. Fix
======

Every deck with lesca_div2 must start it from a small differential offset, for example
``.ic v(ip)={vdd-0.2} v(in)={vdd-0.4}`` on the nets at the IP and IN ports. The quad
bench does this. The block itself is not made asymmetric, because that would add a
quadrature error.
