.. ==========================================================================
.. replay-held-feedback.rst  replay's decisions on a held feedback
.. ==========================================================================

=====================================
Replay's decisions on a held feedback
=====================================

1. Symptom
==========

In the whole CI run of commit 88e66d2 the loop bench printed edge 2, cycle -11 from the
placed edge, as the first difference between the transistor run and the model's replay at
typ, slow and fast, with no transistor error there. The codes and bands of both runs were
the same on every edge up to the last.

2. Cause
========

The first difference counted the detector's decision on every edge. Before the DCO runs,
the transistor run's feedback is held low (the run waits for the feedback output to be low
before it starts), so its detector decides early on edges 2 to 11, while the model, with no
feedback edge, decides late. The logic does not act on those decisions, as the codes show,
and the model does not model a held feedback level.

3. Fix
======

Decisions count only on edges with a feedback edge, that is where the transistor run's
error is defined. Codes and bands count on every edge, so a shift of the codes before the
first feedback edge is still found. A test case flips the transistor decisions on the edges
before the first feedback edge and expects no difference, and a flipped decision on the
placed edge is still found. The whole CI run of commit 6e0c9be, on that rule, printed edge
23 at typ, none at slow and edge 19 at fast (loop bench datasheet, section 7).
