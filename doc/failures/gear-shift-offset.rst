.. ==========================================================================
.. gear-shift-offset.rst  integral offset left by the gear shift
.. ==========================================================================

=====================================
Integral offset at the gear shift
=====================================

1. Symptom
==========

A warm start at the right band and code, with the first feedback edge 30 ps late, did not
lock by cycle 110. In the behavioural loop of ``tests/logic/tb_loop.sv`` (case warm) lock
rose only after about 1.5 us, although the phase error stayed under 10 ps throughout.

2. Cause
========

While gear 1 pulls in the start error, its integral gain of 16 LSB a cycle carries the
integral past the needed code, and 32 updates are too few for it to come back. The
integral entered tracking 96 LSB (0.19 unit) low. The tracking Ki of one LSB then needed
about 100 cycles of one-sided decisions to remove it, and every lock window in that time
failed the early-late balance test.

3. Fix
======

At each gear shift the integral is loaded with the mean of y over the last 16 updates of
the gear that ends. In a settled limit cycle that mean is the code that holds the phase
still. The warm case now shifts to tracking at update 33 and locks at cycle 97, and the
cold cases lock at 11.61 to 12.89 us in the same behavioural loop. The case is kept in
``tests/test_logic.py`` (test_loop_case[warm]), which fails when the averaging is removed.
