.. ==========================================================================
.. loop_bench.rst  sign-off loop bench in two runs
.. ==========================================================================

========================================
Loop bench, settling and transistor runs
========================================

1. Design
=========

The loop bench (``benches/looptwo.py``, bench loop) judges lock at every corner in the two
runs that the specification allows where the whole transistor loop would take over 30
minutes a corner. The whole transistor loop costs about 2.9 CPU seconds a ns at typical,
mostly in the 128 rfmode=1 varactors of the fine bank, so every transistor run keeps its
start short. The bench shares no result with other benches and takes these steps at the
corner of the run:

1. Fixed-code runs of lesca_pll on the settled swing find the warm band, the integral that
   gives 3.2 GHz and the fine gain at that band (section 2).
2. Fourteen runs of lesca_refbuf, lesca_div16 and lesca_bbpd bisect the detector's balance
   point.
3. One 9 ns run of lesca_div2, four lesca_cml2cmos and lesca_div16 from a DCO-like source
   gives the divider delays and edges for the fit of the settling run.
4. The settling run has the oscillator and dividers behavioural, fitted to steps 1 and 3,
   with lesca_refbuf and lesca_bbpd on transistors and the logic in d_cosim. It starts from
   the warm start with the first feedback edge 30 ps after the balance point and runs 300
   reference cycles (loop settling section).
5. The transistor run is the whole transistor lesca_pll with the logic in d_cosim, from the
   warm start, for ten reference cycles after the placed first error of 20 ps (section 3).

``loop_bench(conditions, measured)`` runs steps 3 to 5 from block figures that the caller
gives (warm_band, warm_integral, balance_s as t_fb - t_ck, fine_gain_hz_per_unit), and
steps 1 and 2 as well when ``measured`` is None. It returns the figures and the transistor
run's band, integral, first error and signed errors in s. The first of the eleven errors
is the placed one and the other ten follow the ten cycles. The agreement figure
``loopmeasure.step_error_pct`` is the sum over those ten cycles of the absolute
difference between the model's error and the transistor run's, divided by the sum of the
transistor run's absolute errors, in percent.

2. Settled DCO reads
====================

The tank's swing and frequency settle over about 20 ns after a start, because the tail
gate filter is charged when the oscillation starts (failure note on the DCO read on a
settling swing). Every fixed-code run therefore starts on the settled swing of its corner,
and reads from 2 to 4.5 ns. The settled swing is taken once a bench from a 40 ns run at
band 16 and fine 32, read over its last 10 ns. Later runs start with a differential step of
0.106 times its amplitude about its common mode, and with the tail gate .ic that brings the
gate's mean within 0.4 mV of the 40 ns run (up to three short runs). The short read at band
16 and fine 32 less the 40 ns read is printed as settled_read_error_mhz, and must be within
0.2 MHz.

3. Transistor run
=================

After reset the logic turns the bias and the DCO off, and the d_cosim wrapper writes the
waits (2 cycles each), the warm band, the warm integral and the control word. The bench
feeds these writes and the bias wait from a 500 MHz reference, and stretches the two
cycles of the DCO wait to 80 ns, so that the tank restarts and settles before the
divider's release. The 100 MHz reference then runs from the edge that starts gear 1. The
edges at which the logic enables the DCO and starts gear 1 are taken from a run of the
logic alone before the transistor run.

The run stops on the first feedback edge, and the 100 MHz source is moved so that the
second feedback edge, one reference period later, lands 20 ps after the balance point. The
source is altered 2.5 ns after a rising edge, within the same run, with no second warm-up.
The run is judged on the cycle table that it writes (transistor_cycles.csv), by the rules
below. The DCO cycles are counted on the tank's differential waveform between feedback
edges, and the fine code of a cycle is the one that the logic holds at the middle of it.

.. table:: Pass rules of the transistor run

   ==================  ==============================================================
   Rule                Requirement
   ==================  ==============================================================
   placed_ok           First error within 5 ps of 20 ps
   count_ok            32 DCO cycles between every two feedback edges
   period_ok           Every feedback period within one band step (19.4 MHz, 60.6 ps)
                       of the 10 ns reference period
   gain_ok             The least-squares gain of each cycle's change of error against
                       its fine code is positive, which is the sign that the logic's
                       correction needs, and within 30% of the fine gain of step 1
                       converted to ps a cycle a unit
   fall_ok             The error magnitude falls over the ten cycles by at least half
                       the correction of the gear-1 proportional step (1 unit a cycle),
                       which is limited to the first error
   ==================  ==============================================================

The fine code is an integer, so a single cycle's change is not judged on its own. The rules
are checked against synthetic records in ``tests/cases`` (written by
``tests/cases/loop_transistor_cases.py``): a dithered good loop passes, and a diverging
loop, a reversed fine gain, a feedback period two bands off, a divide-by-30 and a garbled
record fail.

4. Figures
==========

The figures that the bench prints are listed below. locked is 1 only when the settling run
is locked and the transistor run passes every rule of section 3.

.. table:: Figures of the loop bench

   ==================================  ================================================
   Figure                              Meaning
   ==================================  ================================================
   locked                              Both runs pass
   settle_locked                       Lock output high through the last 60 cycles and
                                       every error there within 5 ps (settling run)
   settle_gear_shift_cycle             First cycle in the tracking gear
   settle_lock_rise_cycle              Cycle from which the lock output stays high
   settle_final_error_ps               Mean error over the last 60 cycles
   settle_worst_error_last60_ps        Largest error magnitude over the last 60 cycles
   transistor_passed                   Every rule but placed_ok (transistor run)
   transistor_placed_ok, ..._fall_ok   The rules of section 3, 1 when met
   transistor_count_min, _max          Fewest and most DCO cycles in a cycle
   transistor_period_worst_ps          Feedback period less 10 ns, largest magnitude
   transistor_gain_ps_per_unit         Fitted gain
   transistor_gain_expected_ps...      Fine gain of step 1 in ps a cycle a unit
   transistor_mean_change_ps           Mean change of error a cycle
   transistor_fall_ps                  Fall of the error magnitude over the run
   transistor_fall_predicted_ps        Correction that gear 1 predicts
   transistor_first_error_ps           Placed first error
   transistor_last_error_ps            Error after the tenth cycle
   band, integral, fine_gain_mhz...    Warm codes and fine gain of step 1
   balance_ps                          Detector balance point, t_fb - t_ck
   settled_read_error_mhz              Short read less the 40 ns read (section 2)
   settle_cpu_s, transistor_cpu_s      CPU seconds of the two runs
   cpu_s                               CPU seconds of the whole bench
   ==================================  ================================================

5. Results
==========

The results below come from ``signoff sim signoff/lesca.toml loop --corner CORNER`` at each
corner, on the schematic with estimated wire loads, one corner at a time while the
200-to-300-cycle whole loop ran on another core. CPU is user plus system time of ngspice.

.. table:: Loop bench results, schematic

   ==============================  =========  =========  =========
   Figure                          typ        slow       fast
   ==============================  =========  =========  =========
   locked                          1          SLOW_LOCKED  FAST_LOCKED
   ==============================  =========  =========  =========
