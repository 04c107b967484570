.. ==========================================================================
.. loop-behavioural-edges.rst  behavioural stand-ins quantise edges
.. ==========================================================================

====================================
Behavioural stand-ins quantise edges
====================================

1. Symptom
==========

The loop on behavioural stand-ins with the project's logic settled from a 36 ps start, but
its time error then sat on a few values 6.25 ps apart (3.5, 9.75 and 16 ps) for the rest of
the run. The lock output never rose in 200 cycles.

2. Cause
========

The stand-ins turn analog inputs into events with XSPICE adc bridges. An adc bridge
changes state at the first time point past the crossing and does not interpolate, so every
divider and detector edge lands on the time grid (6.25 ps, a fiftieth of a DCO cycle). The
detector then has a dead zone of one time step, which is larger than the 5 ps lock window.

3. Status
=========

Not fixed. The stand-ins close the loop and show its sign and gear sequence, but lock
judgement needs transistor dividers and detector, or a time step of 1 ps in the stand-in
runs (about six times the CPU). Edges of the transistor blocks are taken from analog
waveforms and are not quantised.
