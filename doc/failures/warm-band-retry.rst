.. ==========================================================================
.. warm-band-retry.rst  restarts in a wrong stored band never end
.. ==========================================================================

=======================================
Restarts in a wrong stored band never end
=======================================

1. Symptom
==========

In the logic bench (bench logic, model with the Verilated logic, typical table), warm
starts with the stored band one or two steps off ended with lol high and no feedback
edge near the reference, after 8000 cycles. In band 14, one step below the right band,
the integral climbed from 20 to 37 units in gear 0 over about 1000 cycles, the feedback
slipped, and the restart put it back at 20. The same sequence repeated to the end of the
run. Three and four steps off ended the same way, and those cases had been written to
expect exactly that end.

2. Cause
========

A loss that is not at a rail restarts in the stored band from the stored preset, as it
must after a single slip in lock (design review DR-30). A warm start in the wrong band
stores that band and its preset, and the integral that the band needs lies beyond 64
units. The bang-bang gain in gear 0 with slips is too small for the integral to reach
the rail between two losses, so the rail rule that repeats the band search never fires,
and each restart starts the same climb again.

3. Fix
======

lesca_seq counts the restarts in the stored band that follow one another with no lock
between them. The third such loss repeats the band search, as a loss at a rail does.
The count clears on lock, on a restart and on a warm start. Every warm start one to four
bands off in either direction now ends locked at 3.2 GHz with the error within the
bench's end window, after one band search.

4. Changed checks
=================

The cases three and four bands off expected lol with no lock, and the Icarus case
warm_off3 in tests/logic/tb_loop.sv checked that three bands off never locks. Both were
written against the old sequencer. The cases now expect lock, which the bench judges by
the end state and by the time error over its last cycles, so a loop locked at the wrong
frequency still fails them. warm_off3 keeps its check that the loop is either locked at
3.2 GHz (mean frequency within 0.5 MHz) or reports the loss, and now also fails a lock in
the stored band three steps off. A lock declared over a steady slip, the case of design
review DR-3, fails every one of these checks.
