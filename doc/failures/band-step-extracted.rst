.. ==========================================================================
.. band-step-extracted.rst  band step slower on the extracted core
.. ==========================================================================

=====================================
Band step slower on the extracted core
=====================================

1. Symptom
==========

In the first whole CI run with the extracted lesca_dco_core (commit 0992b51) the model and
loop benches stopped at slow: the band step run acted 3828 ps after its code edge, outside
the fit window that starts 3500 ps after it. Every row that those benches give had no value
at slow, and the varactor_inverter fault could catch nothing. At typ and fast the band step
acted 3123 and 2332 ps after the edge, against 2332 and 1798 ps on the schematic (whole CI
run of commit 0455823).

2. Cause
========

A bank unit that turns on has its switch nodes at VDD, so the switch has no gate drive until
they fall through their 40 kohm bias resistors. The drawn unit adds the bottom plates'
Metal5, the via stacks and the Metal1 bars to those nodes, so the time constant grew by
about 30%. This is the drawn design's own speed. The band changes only in calibration and
gear 0, and the model takes the measured delay.

3. Fix
======

The band step run lasts 9.0 ns in place of 7.5 ns, and its fit starts 5.0 ns after the edge
in place of 3.5 ns, so the drift is fitted once the step has acted. The rule that fails a
step acting after the fit begins is kept, with the later start, so a step slower than 5 ns
still fails the bench.

With the later fit the band step acts 3226 ps after the edge at typ and 4476 ps at slow
(``signoff sim`` of the model bench at commit 0992b51 with this change, extracted core). The
later fit reads the slow step 650 ps later than the first one did, since the switch nodes are
still settling 3.5 ns after the edge, so the slow corner keeps only about 0.5 ns of the
window. The step's speed is set by the bias resistors, which also set the off-state Q, and
it is listed as open (band_step_slow).
