.. ==========================================================================
.. replay-edge-count.rst  model replay on another count of edges
.. ==========================================================================

======================================
Model replay on another count of edges
======================================

1. Symptom
==========

The agreement figure of the loop bench was 39.6% at typical in the whole CI run of commit
ca241f2, against a limit of 20%. The model's error fell about one cycle behind the
transistor run's, and in the run of 306afb6 the codes after the placed edge alternated
one cycle apart (42, 41, 42, 41 on transistors against 42, 41, 41, 42 in the model).

2. Cause
========

The replay ran the model's own warm start. It wrote a DCO wait of ceil(startup_dco f_ref)
+ 2 edges, 5 at typical with the start-up time of 23.55 ns, and read back the warm codes
and the control word before it set the warm-start bit. The d_cosim wrapper of the
transistor deck writes a DCO wait of 2 and sets the warm-start bit with its fourth write.
The warm start clears the modulator's residue and dither, which then advance on every
edge, so the model reached the placed edge 9 edges after its warm start against 6 in the
transistor run (edge 20 against 13 from the edge before the reset release), with its
dither 3 steps further on. The datasheet had put the difference down to the transistor
run's waits on the 500 MHz start reference, but the logic counts the same edges there.

3. Fix
======

The replay now makes the wrapper's own writes, read from its write table and evaluated on
the levels that the deck ties on the wrapper's inputs, from the same edge as the wrapper
(model option --writes-only). The model's DCO runs from its enable (--settled-dco),
because the transistor run's tank has settled during its 160 ns wait while the model's
would still be starting after a wait of 2 edges. The bench fails where the model's placed
edge comes on another reference edge than the transistor run's, and it prints both runs
edge by edge with the first edge on which decision, code or band differ. On the saved
records of the loop bench at typical (commit 291f181, schematic) both runs then take the
same decisions, codes and bands on every edge until cycle 5 after the placed edge, where
the transistor run's detector decided early at +0.050 ps. The figure fell from 39.6% to
36.8%, since the model's error was already 3.7 ps behind there with the same codes. The
rest of that difference is described in section 7 of the loop bench datasheet.
