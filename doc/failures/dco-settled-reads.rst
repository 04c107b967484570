.. ==========================================================================
.. dco-settled-reads.rst  DCO frequency read before the swing settles
.. ==========================================================================

==========================================
DCO frequency read before it settles
==========================================

1. Symptom
==========

Each run of the dco bench read its frequency 0.8 to 2.0 ns after an .ic kick. At band 0,
fine 0 (typical) a 40 ns run from the same kick read 1.3 to 2 MHz higher at its end than
in its first ns, and was still rising by about 0.1 MHz a ns at 20 ns.

2. Cause
========

Three slow states start away from where the oscillation leaves them. The mean of the tail
node rises by about 60 mV as the swing builds, and the drain-gate capacitance of the tail
device couples about 4 mV of it into the tail gate, which its 10 kohm and 1 pF filter
then takes 10 ns to undo. The bias of the off bank gates (GL) and of the varactor low level
(VL) moves by a few mV in the same way. The swing that the kick starts also differs from the
settled one by a few percent, and the frequency moves by about 0.2 MHz a mV of swing.
lesca_div2 was started from its balanced operating point, so it began to divide only after
about 1.4 ns, and its load on the tank moved the frequency by about 0.9 MHz when it did.
Its AC-coupled clock inputs also kept the kick's offset for about 1 ns.

3. Fix
======

The bench first runs band 0, fine 0 for 40 ns from a plain kick and takes its settled swing,
frequency and the mean of the tail node, tail gate, VL and GL. Every run then starts with
those node voltages in its .ic, with a kick that gives the coil the current of the settled
swing and with the divider offset that lesca_div2 needs, and hands its own settled values
to the next run. The runs are ordered so
that each differs from the one before in one code only. Switching the fine code inside a
run was tried and dropped, because 64 units turning on at once move VL and the tail gate
for several ns. The bench prints the error of its band 0 read against the 40 ns run.
