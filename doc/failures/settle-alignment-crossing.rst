.. ==========================================================================
.. settle-alignment-crossing.rst  settling alignment missed at slow_cold
.. ==========================================================================

=======================================
Settling alignment missed at slow, cold
=======================================

1. Symptom
==========

At slow process, 1.14 V and -40 C (crossing slow_cold, loop bench on the schematic at
commit 2970623) the loop bench stopped before any figure. Its four alignment runs gave the
first errors below, none within 0.5 ps of 30 ps. The last two start phases differ by
0.0021, which should move the first error by 1.3 ps, yet it moved by 17 ps.

.. table:: Alignment runs of the failed bench (slow_cold, commit 2970623)

   ===  ===========  ================
   Run  Start phase  First error (ps)
   ===  ===========  ================
   0    0.5000       95.56
   1    0.6049       21.61
   2    0.5915       31.33
   3    0.5936       14.20
   ===  ===========  ================

2. Cause
========

The alignment deck of that run was swept by hand over the start phase, 0.585 to 0.600 in
steps of 0.0005. The first errors fell on two parallel lines 14 to 17 ps apart, 20 runs on
the upper line and 11 on the lower one, mixed in no order. The logic's record shows
DIV_RST_N released at 116.2097 to 116.2110 ns on the upper line and at 116.1957 to
116.1973 ns on the lower one.

The logic is clocked from CLK_REF through an adc_bridge, which changes state at the first
analog time point past its threshold. The release therefore lags the falling reference edge
by part of the time step there, about 14 ps at this crossing. The time points that the
solver took depended on the start phase through the mask of the fitted divider. Before the
release its tanh tail (about 4e-8 at a start phase of 0.59) scaled the state outputs and
O7, so the output inverters and the detector saw levels that differed by some 1e-8 V from
one deck to the next. At typical and at fast_hot_low the same kind of sweep gave a single
line.

The update also took one strobe period (625 ps) of first error a unit of start phase. Near
the clock edge the error falls 700 to 740 ps a unit at the five corners, because detector
kickback on D moves the measured crossing, so every step fell short by about 15%. The short
last steps that followed could land on the other line. Far from the clock edge the slope at
slow_cold is 620 to 630 ps a unit.

3. Fix
======

The mask of lesca_fitted_dco_divider is multiplied by the release gate, so it is exactly
zero in reset and the deck before the release no longer depends on the start phase. The
same sweep on the fixed model gives one line, with DIV_RST_N released at 116.20979 ns in
every run and the first error falling 0.68 to 0.73 ps a step of 0.001.

The alignment (``loopsettle.align``) now steps on the secant through the two runs nearest
the target, passing over any secant outside 0.5 to 2 strobe periods a unit, since such a
secant spans a jump. A step that would leave the bracket of runs above and below the target
is replaced by the interpolation between them, and an aim outside one strobe period is
tried once at the end of the period. ALIGN_RUNS (4) and ALIGN_WITHIN (0.5 ps) are
unchanged, and so is the rule on the full run's first error. The tests in
``tests/test_loopsettle.py`` land on a line of the assumed slope, on slopes of 0.5 to 2
times it, and on a line with a 17 ps step on either side of the answer, and they expect a
BenchError from a step across the target and from an error that does not move.

The new search alone does not mend the crossing. On the old model it gave 95.56, 21.61,
30.90 and 29.47 ps at slow_cold, the last two on different lines.

4. Status
=========

Mended at commit 1946af7. The alignment runs alone were made again at every corner on that
commit, with the band, integral, detector balance and divider fit of the corner's own
block runs, the same as the loop bench takes. Each landed in three runs, with the first
errors below.

.. table:: Alignment runs at commit 1946af7 (schematic, first errors in ps)

   ============  ======  ======  ======  ===========  ====
   Corner        Run 0   Run 1   Run 2   Start phase  Runs
   ============  ======  ======  ======  ===========  ====
   typ           10.84   33.25   30.08   0.4738       3
   slow          89.66   21.65   30.21   0.5837       3
   fast          -24.21  35.36   29.61   0.4211       3
   slow_cold     95.54   21.64   30.27   0.5930       3
   fast_hot_low  -6.38   36.26   29.96   0.4503       3
   ============  ======  ======  ======  ===========  ====

The loop bench at slow_cold on the same commit (``signoff sim crossings/lesca_crossings.toml
loop --corner slow_cold``) aligned in the three runs of the table and gave locked = 1 in
1392 CPU s. Its settling run started 30.27 ps late, shifted gear at cycle 78 and raised its
lock output at cycle 142, with a final error of -0.65 ps and a worst error of 1.40 ps over
the last 60 cycles. The transistor run passed with a first error of 18.34 ps. The agreement
of the model, 31.5% against the 20% of model_agreement, still misses that row at slow_cold,
as listed in the crossings datasheet.
