.. ==========================================================================
.. loop-placement-pull.rst  placed edge moved by the detector's pull
.. ==========================================================================

==========================================
Placed edge moved by the detector's pull
==========================================

1. Symptom
==========

After the half-step modulator and the gear hand-over were merged, the loop bench at slow
(commit a71e621, schematic) placed its first error at 25.39 ps, outside the window of 20
plus or minus 5 ps, so locked was 0 there while the transistor run passed its count,
period, gain and fall rules and the settling run locked. The whole CI run of commit
6e0c9be had placed it at 21.80 ps.

2. Cause
========

The first feedback edge, which is not placed, fell one STB0 period earlier than before,
252.8 ps ahead of its reference edge in place of 360.2 ps behind it, since the divider's
release and the tank's phase sit close together at slow and the new codes before the
release moved the count by one strobe edge. The placement predicts the second edge from the
tank period before the first and takes the divider's lag as equal at both edges. The
detector loads its D input, so the lag follows where the clock sits against the edge. From
the unplaced to the placed edge the lag rose by 4.04 ps, against 1.29 ps when the first edge
came behind its reference (replay prints of the two runs). The typical corner had placed
its first error at 22.95 ps for the same reason, with a first edge 243 ps ahead.

3. Fix
======

The bench measures the pull in the detector deck that the bisection uses, whose strobe is a
source: the feedback edge with the clock at the target error less the edge with the clock
250 ps after it (a first edge ahead of its reference) or 250 ps before it (behind). The
placement adds the pull of the side on which the first edge fell. The loop and power
benches and the whole transistor loop place their reference this way.
