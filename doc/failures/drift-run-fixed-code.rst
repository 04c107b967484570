.. ==========================================================================
.. drift-run-fixed-code.rst  tank drift run at a held code
.. ==========================================================================

=================================
Tank drift taken at a held code
=================================

1. Symptom
==========

The loop bench's replay with the tank drift of its own block run missed the agreement row
at slow with 24.0%, against 16.5% for the same replay without the drift, and rose from 1.7
to 15.7% at typ (attempt 9, loop bench datasheet, section 7.1). The whole lesca_pll as the
drift run (attempt 8) also cost 900 to 1030 CPU s a corner.

2. Cause
========

The drift run held one fine code from the enables on, and its fitted line fell 3.43 kHz a
ns at slow and 1.67 kHz a ns at typ. The transistor run needs about a third of that at slow
and none at typ. Its modulator steps the code every half reference period, so a varactor
unit switches all the time, which the held run never does. The run's cost is in the tank
itself, since the run without the strobe buffers, lesca_div16 and the detector took 825 to
885 CPU s.

3. Fix
======

The drift run steps the unit at the warm integral at the reference rate, half a period on
and half off, and holds the bias, the DCO and lesca_div2 alone. Its line at slow flattened
to -2.88 kHz a ns, and replays of the attempt 9 records gave 17.1% at typ and 17.2% at
slow. The stepped run still drifts more than the transistor run needs, so the match is not
exact, and the run still adds about 850 CPU s a corner to the loop bench (pending
loop_bench_cpu).
