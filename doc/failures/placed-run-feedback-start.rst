.. ==========================================================================
.. placed-run-feedback-start.rst  placed loop run stopped at its start
.. ==========================================================================

=====================================
Placed loop run stopped at its start
=====================================

1. Symptom
==========

In the whole CI run of commit 42bd57f the loop bench failed at typ, slow and fast, and the
power bench at typ, each with "measure fb_first when(WHEN): out of interval" in its
transistor run. The run's first stop, meant for the first feedback edge, was met on the
fifth time point, so the reference was never placed and no cycle was recorded.

2. Cause
========

The placed run stopped on the condition v(xpll.fb) > VDD/2. lesca_div16's output stage is a
TSPC stage that its reset sets only on a strobe edge, so until the strobe runs its state is
whatever the operating point gives. The runs before that commit started with the feedback
output at 4 mV, and the run of 42bd57f started it at 1.196 V. The strobe buffer had just
been drawn as one instance a device (m in place of separate fingers), which leaves its
nominal behaviour as it was but moves the Newton path of the operating point, and the
bistable output stage came out in its other state. The condition was met at once.

3. Fix
======

The run first stops when the feedback output is low and only then waits for its rising
edge, so that the first edge found is the first real feedback edge whichever state the
operating point leaves. The measure of that edge was already a rising crossing. The fix
changes no circuit and no rule of the bench.
