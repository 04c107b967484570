.. ==========================================================================
.. loop_bench.rst  sign-off loop bench in two runs
.. ==========================================================================

========================================
Loop bench, settling and transistor runs
========================================

1. Design
=========

The loop bench (benches/looptwo.py, bench loop) judges lock at every corner in the two
runs that the specification allows where the whole transistor loop would take over 30
minutes a corner. The whole transistor loop costs about 2.4 CPU seconds a ns of transient,
mostly in the 128 rfmode=1 varactors of the fine bank, so 200 reference cycles take more
than 80 CPU minutes. The bench takes these steps at the corner of the run, sharing no
result with other benches:

1. Short runs of lesca_pll at fixed codes, each from .ic, find the warm band and the
   integral that gives 3.2 GHz, and the DCO frequency at fine 0 and fine 64 of that band.
2. Fourteen runs of lesca_refbuf, lesca_div16 and lesca_bbpd bisect the detector's
   balance point.
3. One 9 ns run of lesca_div2, four lesca_cml2cmos and lesca_div16 from a DCO-like source
   gives the divider delays and edges for the fit.
4. The settling run: lesca_refbuf and lesca_bbpd on transistors, the logic in d_cosim, and
   the oscillator and dividers behavioural, fitted to steps 1 and 3. It starts from a warm
   start in gear 1 with the first feedback edge 30 ps after the balance point and runs 200
   reference cycles (loop_settling section).
5. The transistor run: the whole transistor lesca_pll with the logic in d_cosim, from the
   warm codes of step 1, until ten reference cycles after its first feedback edge. The
   reference is not aligned by a probe, so the first error is whatever the divider's
   release gives, within one STB0 period.

The figures are listed below. The settling figures name the settling run and the
transistor figures the transistor run. locked is 1 only when the settling run is locked,
the transistor run counts 32 DCO cycles in each of its ten reference cycles, and its fine
code moves against its first time error by at least half the gear-1 proportional step.

.. table:: Figures of the loop bench

   ==============================  ========================================================
   Figure                          Meaning
   ==============================  ========================================================
   locked                          Both runs pass, as above
   settle_locked                   Lock output rises and stays high, error within 5 ps
                                   over the last 60 cycles (settling run)
   settle_gear_shift_cycle         First cycle in the tracking gear (settling run)
   settle_lock_rise_cycle          Cycle from which the lock output stays high
   settle_final_error_ps           Mean time error over the last 60 cycles
   settle_worst_error_last60_ps    Largest error magnitude over the last 60 cycles
   transistor_count_ok             32 DCO cycles in each of the ten cycles
   transistor_sign_ok              Fine code moves against the first error
   transistor_first_error_ps       First time error of the transistor run
   transistor_last_error_ps        Last time error of the transistor run
   transistor_fine_change          Fine code change, mean of the last three cycles less
                                   the mean of the first three
   transistor_error_slope_ps       Mean change of the error a cycle over the last five
   transistor_cpu_s, cpu_s         CPU seconds of the transistor run and of the bench
   ==============================  ========================================================

2. Results
==========

The results below come from the whole CI run of ``bash .ci/run`` on a clean clone at the
commit that added this section (``signoff run signoff/lesca.toml``, bench loop, schematic
with estimated wire loads). CPU is user plus system time of ngspice, on a machine with
eight cores shared by the other benches of the run.

.. table:: Loop bench results, schematic

   ==============================  =========  =========  =========
   Figure                          typ        slow       fast
   ==============================  =========  =========  =========
   locked                          1          1          1
   settle_locked                   1          1          1
   settle_gear_shift_cycle         42         42         42
   settle_lock_rise_cycle          170        106        170
   settle_final_error_ps           0.81       1.30       0.66
   settle_worst_error_last60_ps    1.92       2.37       1.91
   transistor_count_ok             1          1          1
   transistor_sign_ok              1          1          1
   transistor_first_error_ps       -78.2      -166.1     226.5
   transistor_last_error_ps        -159.5     -226.4     118.9
   transistor_fine_change          +1.00      +1.00      -0.67
   transistor_error_slope_ps       -7.06      -5.06      -10.15
   band, integral                  14, 43.34  9, 38.08   20, 43.42
   balance_ps                      3.19       6.85       1.91
   settle_cpu_s                    47         45         47
   transistor_cpu_s                888        816        835
   cpu_s (whole bench)             1096       1018       1039
   ==============================  =========  =========  =========

The whole bench stays under 25 CPU minutes at each corner (18.3 at typ). The lock
transient of the typical settling run is in doc/img/lock_transient.png, drawn by
``benches/loop.py --plot`` from its cycle table.

3. Open points
==============

The transistor runs drift by several ps a cycle from the warm code that the fixed-code DCO
runs give (see the failure note on the warm code offset), so the closed transistor loop
runs about 2 MHz faster than those runs predict. The correction acts in the right
direction at every corner, but ten cycles in gear 1 are too few to remove that offset.
The settling run locks at cycle 106 to 170, later than the cycle 110 that the review
expected, because the tracking gear walks off the few ps of phase that gear 1 leaves at
0.12 ps a cycle before the lock window can pass. The agreement figure with the loop model
is not printed until the model is built.
