.. ==========================================================================
.. gear-shift-registered-quantiser.rst  gear shift after the quantiser register
.. ==========================================================================

==============================================
Gear-shift offset with the registered quantiser
==============================================

1. Symptom
==========

With the quantiser registered, and so one more cycle of loop latency, the warm case of
``tests/logic/tb_loop.sv`` did not lock within 200 cycles, the carry case locked at 22.15 us
against its 20 us, and the drift, hop_down and hop_clamp cases failed their lock-time checks.
The integral entered tracking 0.26 units above the code that held the phase.

2. Cause
========

The gear shift loads the mean of y over the last 16 updates. With the extra cycle the
limit cycle of gear 1 is about 10 updates long, so a window of 16 holds an unequal number of
early and late decisions (12 and 4 in the warm case). The proportional term then biases the
mean by Kp times that imbalance over 16. The mean of the integral alone lags by the other
sign (0.23 units low in the same window). A mean over the whole 32 updates of gear 1 takes in
the pull-in of the start error and was worse.

3. Fix
======

The shift loads the mean of I + (Kp + Ki) e / 2 over the 16 updates before the last one of
the gear. The cold cases lock at 12.55 to 13.83 us and every case except one passes. The
warm start locks at cycle 159, which misses the 110 cycles of the transistor-run plan. There
the integral enters tracking within 0.07 units of the code that holds the phase, but code 30
gives exactly 3.2 GHz in the noiseless model, so the phase stays 1.1 ps early for about 30
cycles, every decision in that time is early, and the first lock window fails its early-late
balance (27 against 16). That check is kept as test_loop_warm_lock_rise in
``tests/test_logic.py``, a listed miss (xfail).
