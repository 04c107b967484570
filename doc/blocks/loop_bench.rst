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

1. Fixed-code runs of lesca_pll on the settled swing find the warm band and the fine gain
   at that band, from its reads at fine 0 and 64. The integral that gives 3.2 GHz on that
   chord is corrected by one more read at its nearest code (section 2).
2. Fourteen runs of lesca_refbuf, lesca_div16 and lesca_bbpd bisect the detector's balance
   point. Each run may take until the falling reference edge, 5 ns after the rising one,
   where the logic captures the decision, and stops 300 ps after the sampler has fired. A
   decision counts only where the latch and the sampler both hold it within 10% of the
   rails, since the latch starts from a preset late decision, and a run without one stops
   the bench.
3. One 9 ns run of lesca_div2, two lesca_cml2cmos and lesca_div16 from a DCO-like source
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
run's band, integral, first error, unplaced error, frequency before the first feedback edge
and signed errors in s. The first of the eleven errors is the placed one and the other ten
follow the ten cycles. The register writes of the run, its placed edge and its records of
every reference edge go with them for the model's replay.

As bench loop, ``benches/model.py loop`` measures the model's parameters without the noise
sources and the disturbance run, runs both runs, and has the model replay the transistor
run with the noise off. Its DCO table is fitted to the band search's reads alone, with the
warm band's measured ends, so bands 0 and 31 are not read, and the bench fails where the
replay runs the DCO outside the warm band. The divider run of step 3 serves both the
model's feedback delay and the settling run's fit.

The replay repeats the transistor run's start edge for edge. The model makes the register
writes of the d_cosim wrapper in the transistor deck, which ``loop.warm_writes`` reads from
the wrapper's write table and evaluates on the levels that the deck ties on the wrapper's
inputs. These are WAITS 0x0202, WARM_BAND, WARM_INTEGRAL and CONTROL 0x004D, one an edge
from the third rising edge after the reset release, passed with the model's ``--reg`` and
``--writes-only``. The model's DCO runs from its enable (``--settled-dco``), since the
transistor run's tank has settled during its 160 ns wait. Both runs then reach the placed
edge on the same reference edge, counted from the one before the reset release
(replay_placed_edge), and the bench fails where the model's placed edge comes on another.
The model's first feedback edge takes the transistor run's unplaced error and its second
the placed one. Its DCO table is offset by the transistor run's frequency over the 64 tank
cycles before the first feedback edge less the table's chord at the mean fine code held over
those cycles (replay_fine_before and replay_offset_mhz), since the fine bank is not linear
and the modulator moves the code during that measure.

The bench writes both runs edge by edge to replay_cycles.csv, reads the table back and
prints it. Each row holds, for the transistor run and for the model, the error of a
feedback edge within half a period, the decision (early or late), and the fine code of the
first half of the cycle and the band set on that edge. The transistor run's code is read
midway between the edge and the fall of the reference, since the model records that half's
code alone. The transistor run's decision is the logic's captured decision
(d_pdq in its record). The model's noise is off and its detector samples the feedback level
at the balance point, so its decision is early exactly where its error is negative. The
print adds the transistor run's divider lag, the time from the last rising tank crossing
to each feedback edge, because the model holds its feedback delay constant.
replay_first_difference is the first edge on which code or band differ, or a decision on an
edge with a feedback edge (-1 where none does). Decisions on the edges before the first
feedback edge are left out, since the detector then samples a held feedback level that the
logic does not act on and the model does not model. replay_close_before_difference is replay_close_before_difference is 1 where a transistor decision within
0.1 ps of the balance point comes on or before it, since such a decision can go either way.
The agreement figure ``loopmeasure.step_error_pct`` is the sum over the ten cycles after the
placed edge of the absolute difference between the model's error and the transistor run's,
divided by the sum of the transistor run's absolute errors over the same cycles, in percent.
The placed edge is common to both runs, since the model is placed on it within 0.1 ps, and
is left out of both sums. The bench prints both sums (step_error_sum_difference_ps and
step_error_sum_transistor_ps). Before the whole CI run of this change the figure summed all
eleven errors, the placed edge among them, which added nothing to the difference and 18.8
to 20.2 ps to the transistor run's sum, so the figures printed before then are not the
defined figure (design review, DR-42).

For the replay the model takes three inputs that the transistor loop shows and a plain
table leaves out (section 7, attempt 8). The detector's pull on the feedback edge, from the
detector runs of step 2, is added to the model's error at the detector, and the placement
takes it out again. The warm band runs at the fine gain of the model bench's fine step run,
through the tank fit's frequency at the warm integral, in place of the chord between fine 0
and 64. The tank's own drift after its enable comes from one run of lesca_pll at the warm
codes with the bias and the DCO enabled as the transistor run's logic enables them, read
every 32 tank cycles from 60 ns before the divider's release until 115 ns after it, at a
12.5 ps step. Its reads less their mean over the transistor run's frequency window (the 64
tank cycles before its first feedback edge, timed from its own release) are added to the
model's tank from the model's own release, as the table's offset already holds the level in
that window. Nothing is taken from the cycles that are compared.

2. Settled DCO reads
====================

Every fixed-code run starts on the settled swing of its corner and reads from 2 to 4.5 ns
(failure note on the DCO read on a settling swing). The settled swing is taken once a bench
from an 18 ns run at band 16 and fine 32 from a plain kick of 40 mV a side, read from 12 to
18 ns. The bench compares the two halves of that window and runs it again to 40 ns, read
over the last 10 ns, when the tail diode's mean moves by more than 0.1 mV or the swing by
more than 0.3%. The plain kick starts the coil near its settled current, and in 40 ns runs
at typ, slow and fast the diode's mean and the swing were within 0.02 mV and 0.1% of their
30 to 40 ns values from 12 ns on (model bench runs at commit 984fd05, schematic). Later runs
start with a differential step about the common mode and a tail gate .ic, both set by up to
five short runs at band 16 and fine 32. The runs bring the gate's mean within 0.4 mV of the
tail diode's mean, and the swing of the first two tank cycles within 1% of the swing over the
read window. The first .ic of the gate is 1.6 mV below the diode's mean, and each further run
moves it by the miss. The start of the oscillation moves the gate by 1.6, 2.0 and -0.35 mV
at typ, slow and fast. The first step is 0.106 times the settled amplitude, and each further
run scales it by the window's swing over the first cycles' swing. With 0.106 at every corner
the first cycle swung 7% above the settled swing at fast, 4% above at typ and 2 to 3% below
at slow. Since the frequency follows the swing, the fast read from 2 ns sat 0.22 MHz below
the frequency that the same codes held from 10 to 80 ns. That left the warm integral 0.3
unit low and failed the fast transistor run (failure note on the DCO reads taken inside the
swing's settling). The gate's landing alone moves the warm integral by up to about 0.18
unit within its tolerance (failure note on the fast transistor run lost with a closer gate
landing). In the loop bench at commit 19c71db (signoff sim, extracted core) the runs took
three short runs at typ and two at slow and fast, with steps of 0.1003, 0.1039 and 0.0985
times the settled amplitude.

The tail gate sits behind a 1.3 us filter. In the product the tail's one-shot closes the
bypass across that filter for about 0.17 us after the enable, so the gate settles on the
diode's mean under oscillation. The settled-swing run starts from its DC point with the bypass
open, and its own gate keeps the DC diode voltage, about 2.5 mV higher at typical, which
would read about 0.7 MHz low (failure note on the DCO reads on the wrong tail gate
voltage). The bench prints that difference as settled_gate_offset_mv. At typical, band 14
and fine 41 read 3.20082 GHz this way, against 3.20098 GHz at the end of a 400 ns run of
the same codes started by a step on DCO_EN (schematic).

3. Transistor run
=================

After reset the logic turns the bias and the DCO off, and the d_cosim wrapper writes the
waits (2 cycles each), the warm band, the warm integral and the control word. The bench
feeds these writes and the bias wait from a 500 MHz reference, and stretches the two
cycles of the DCO wait to 160 ns, so that the tank restarts and settles before the
divider's release. The end of the tail's boost, 80 ns after the enable at typical and 90 ns
at slow, leaves the DCO about 0.7 MHz high, and that offset decays with a time constant
near 20 ns at typical. In the transistor run at typical (loop bench, commit 984fd05,
schematic) the frequency was within 0.02 MHz of its final value from 140 ns after the
enable on. A wait of 140 ns was tried to save CPU (commit bc58127). It left the DCO 0.49
and 0.51 MHz above the frequency of its warm integral before the first feedback edge at
typ and slow, against 0.42 and 0.07 MHz with 160 ns, and the agreement figure at slow rose
from 28.4% to 33.8%, so the wait stays at 160 ns. A start on the settled swing with the
enables held by the deck, in place of the logic, passed at typ with a 60 ns wait but moved
the transistor figures. Made again at three corners with a 110 ns wait, it placed the slow
first error at 14.57 ps and saved little CPU (failure note on CI close to its CPU limit). The 100 MHz reference then runs from the edge that starts gear 1. The
edges at which the logic enables the DCO and starts gear 1 are taken from a run of the
logic alone before the transistor run.

The run stops on the first feedback edge, and the 100 MHz source is moved so that the
second feedback edge lands 20 ps after the balance point. That edge is expected at the
tank's 32nd rising crossing after the last one before the first edge, plus the divider's
lag at the first edge and the change of the detector's pull between the two edges. The
source is altered 8.5 ns after its rising edge next to the first feedback edge, within the
same run and while the old and the new waveform are both low, so no reference edge is lost
or doubled. By then the fine codes that the logic sets on that rising edge and on the fall
after it drive the tank. The crossings up to the move are counted, and the five or so left
are taken at the period measured from 6.5 ns after the rising edge on. A period taken
before the first edge misses any step of the modulator in the placed interval, by about
2 ps a unit (failure note on the placed edge at the first edge's offset). A first edge
more than 1.5 ns ahead of its reference or 3.4 ns behind it would leave the new waveform
high at the move, and the run then keeps its reference and the bench stops with an error.

The detector loads its D input, so the feedback edge comes later the closer the clock sits
ahead of it, by up to 13 ps at slow with the clock about 100 ps ahead (extracted core). The
pull is a table over the offset t_fb - t_ck from the detector deck of step 2. It holds
every run of the balance bisection, one run aimed at the target offset, and runs with the
clock 250 ps after the edge and 85, 150, 200 and 250 ps before it, with runs less than
0.5 ps apart averaged. The placement adds the table's pull at the target offset less its
pull at the first edge's own offset (failure note on the placed edge moved by the
detector's pull). The first feedback edge meets the reference before the move, and its
error is printed as transistor_unplaced_error_ps. The decision on that edge is captured on
the fall of the reference and selects the level on the next rising edge, so it reaches the
fine code only after the placed edge.
The run is judged on the cycle table that it writes (transistor_cycles.csv), by the rules
below. The DCO cycles are counted on the tank's differential waveform between feedback
edges, and the fine code of a cycle is the mean of the codes that the logic holds at a
quarter and three quarters of it, since the modulator holds one code in each half of the
reference cycle.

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
   settled_gate_offset_mv              Gate of the settled-swing run less the diode's mean
                                       (section 2)
   transistor_dco_offset_mhz           DCO frequency less 3.2 GHz over the 64 tank
                                       cycles before the first feedback edge
   transistor_unplaced_error_ps        Error of the first feedback edge, before the
                                       reference is moved
   replay_offset_mhz                   Frequency offset that the model's replay takes
                                       (section 1)
   replay_fine_before                  Mean fine code over the transistor run's 64 tank
                                       cycles before its first feedback edge
   replay_placed_edge                  Reference edge of the placed edge, counted from
                                       the one before the reset release
   replay_first_difference             First edge on which the two runs differ in
                                       code, band or timed decision, -1 for none
   replay_close_before_difference      1 where a transistor decision within 0.1 ps of
                                       the balance point comes on or before that edge
   step_error_pct                      Agreement of the model's replay (section 1)
   settle_cpu_s, transistor_cpu_s      CPU seconds of the two runs
   cpu_s                               CPU seconds of the whole bench
   ==================================  ================================================

5. Results
==========

The results below are those of the loop bench in the whole CI run of commit ca241f2
(``bash .ci/run`` on a clean clone, all three corners on one 8-core machine together with
the other benches), on the schematic with estimated wire loads. CPU is user plus system
time of ngspice, and the whole bench's CPU includes the block runs of its model parameters.

.. table:: Loop bench results, schematic

   ==============================  ==========  ==========  ==========
   Figure                          typ         slow        fast
   ==============================  ==========  ==========  ==========
   locked                          1           1           1
   settle_locked                   1           1           1
   settle_gear_shift_cycle         45          45          45
   settle_lock_rise_cycle          109         173         109
   settle_final_error_ps           0.564       0.807       0.688
   settle_worst_error_last60_ps    1.91        2.04        2.20
   transistor_passed               1           1           1
   transistor_placed_ok            1           1           1
   transistor_count_min, _max      32, 32      32, 32      32, 32
   transistor_period_worst_ps      -4.14       -3.99       -6.73
   transistor_gain_ps_per_unit     2.18        1.73        2.43
   gain expected (ps a unit)       1.97        1.80        2.12
   transistor_mean_change_ps       -1.80       -2.38       -2.72
   transistor_fall_ps              12.2        16.8        16.2
   transistor_fall_predicted_ps    15.1        18.0        21.2
   transistor_first_error_ps       15.1        20.3        21.7
   transistor_last_error_ps        -2.91       -3.50       -5.53
   transistor_unplaced_error_ps    114.1       213.5       191.8
   transistor_dco_offset_mhz       +0.143      +0.070      +0.261
   band, integral                  14, 42.35   9, 35.78    20, 42.92
   fine_gain_mhz_per_unit          -0.630      -0.575      -0.678
   balance_ps                      3.19        6.85        1.91
   settled_gate_offset_mv          1.73        2.20        1.28
   step_error_pct                  39.6        21.2        22.6
   settle_cpu_s                    57          55          56
   transistor_cpu_s                945         911         972
   cpu_s (whole bench)             1338        1294        1378
   ==============================  ==========  ==========  ==========

At every corner the transistor run counts 32 DCO cycles a feedback period, its fitted gain
has the correcting sign and lies within 15% of the chord gain, and its error crosses zero
and ends 2.9 to 5.5 ps early. The settling run's lock output rises at cycle 109 at typ and
fast and 173 at slow and stays high. Two margins are small. At typical the placed first
error is 15.10 ps, 0.10 ps inside the window of 20 plus or minus 5 ps. The cause first given
for it, a decision on the unplaced first edge that moves the fine code before the placed
edge, does not hold, because the first code change comes on the second rising edge after
that edge. The placement was later found to take the detector's pull at the wrong offset,
which moved the placed edge by several ps at slow on the extracted core (failure note on the
placed edge at the first edge's offset); that run was not repeated. At fast the fall of 16.2 ps clears the 10.6 ps that the rule needs,
but the same run from a warm integral of 42.72 in place of 42.92, which the reads gave with
the tail gate landed within 0.01 mV of its target, fell only 7.4 ps and failed (failure note
on the fast transistor run lost with a closer gate landing, pending
loop_warm_integral_margin).

The block runs of the bench take 330 to 350 CPU seconds a corner, against about 500 before
the settled swing was read from a 12 to 18 ns window in place of a 30 to 40 ns one, the
loop mode stopped reading bands 0 and 31, and the divider run was shared between the model
and the settling run. The pull's probe run is the balance bisection's first run, whose deck
is the same, so it is made once. The transistor run simulates about 307 ns, of which the 160 ns DCO
wait and the fast register writes before it come first. The transistor run with the
truncation tolerance at 14 in place of 7 (typical, standalone, schematic) took 837 against
911 CPU seconds but ran 0.74 MHz slower before its first feedback edge, since the larger
steps warp the tank frequency further, so it is not used.

6. Whole transistor loop
========================

``make loop-whole`` runs the whole transistor loop at typical from the same start, with a
first error of 30 ps, until 60 cycles after the lock output rises and 300 cycles at most.
It is judged like the settling run and writes its cycle table, from which
``make loop-plot`` draws doc/img/whole_loop_typ.png.

The run was first made at commit 2433793, before the tail's 124 kHz filter was merged, and
locked (rise at cycle 160, 220 cycles, final error 1.01 ps, 7028 CPU s). It was made again
on the present loop code (``make loop-whole`` at commit 11c8462, typical, schematic), with
the reads on the tail diode's voltage and the 160 ns DCO wait. The table below gives what
that run printed, and doc/img/whole_loop_typ.png is drawn from its cycle table.

.. table:: Whole transistor loop, typical corner (schematic, commit 11c8462)

   ========================  ==========
   Figure                    Value
   ========================  ==========
   locked                    0
   warm band, integral       14, 42.30
   first error               30.4 ps
   gear shift cycle          32
   lock rise cycle           288
   cycles run                300
   final error               0.98 ps
   worst of the last 60      2.36 ps
   CPU                       10772 s
   ========================  ==========

It was made once more on the logic with the gear-1 window and the half-step modulator
(``make loop-whole`` on commit a6b8889, typical, schematic, before the placement took the
detector's pull). The run locked: first error 34.86 ps, gear shift at cycle 98, lock rise at
cycle 162, 222 cycles run, final error 0.94 ps, 1.90 ps worst over the last 60, 6423 CPU s.
In the run of commit 11c8462 the error stays within 5 ps from cycle 125 to the end and within 2.4 ps over the last 60
cycles, but the lock output rises only at cycle 288, so the run reaches its limit of 300
cycles before the lock output has been high for 60 and locked is 0. After the gear shift
the error moved out to about -8 ps over cycles 60 to 124 while the tracking integral, at
1/512 of a unit a cycle, removed the residue that gear 1's 16-update mean had left, since
that mean was taken while the loop was still pulling in (failure note on the late lock of
the whole transistor loop).

7. Model agreement
==================

The row model_agreement asks for at most 20% at every corner. The attempts are recorded
below. Each figure is the model's replay against the transistor run of the same bench
(model and schematic), at typ, slow and fast where three are given.

.. table:: Attempts at the model agreement row

   =======  ==============================================================  ====================
   Attempt  Change                                                          step_error_pct
   =======  ==============================================================  ====================
   1        Replay from the placed edge, on the DCO table's chord between   232, 198, 204
            fine 0 and 64 (signoff sim runs at commit 2089328)
   2        Reads on the tail diode's gate voltage, a 160 ns DCO wait, the   31.0 (typ)
            reference placed from the measured DCO period, and the replay
            offset to the transistor run's frequency before its first
            feedback edge (signoff sim loop at typ, standalone)
   3        The replay's first feedback edge also takes the transistor      20.3, 28.4, 24.9
            run's unplaced error, so that the decision made there moves
            the model's code too (CI of commit 306afb6)
   4        The replay makes the transistor run's register writes on the    36.8, 17.8, 26.5
            same reference edges, with the model's DCO running from its
            enable (design review finding DR-33), offset still taken at
            the warm integral
   5        As 4, with the offset taken at the mean fine code held over     23.7, 3.3, 20.9
            the transistor run's frequency measure (section 1)
   6        As 5, with the detector's pull on the feedback edge from the    17.0, 35.8, 5.0
            balance runs of step 2 added to the model's error (replayed
            offline on the records of attempt 5)
   7        As 6, with the warm band's fine gain from the model bench's     4.5, 25.3, 7.5
            fine step run in place of the chord (replayed offline on the
            records of attempt 5)
   =======  ==============================================================  ====================

Attempts 4 and 5 were made on the transistor runs of the loop bench at commits a55f103
(typ and fast) and cad35ee (slow), which hold the same bench code
(``signoff sim signoff/lesca.toml loop``, one run a corner, schematic). Their transistor
runs print the same figures as those of the whole CI run of ca241f2. Attempt 5 is the bench
as it stands and printed 23.7%, 3.25% and 20.9%. Attempt 4 was replayed on the same saved
records with the offset at the warm integral.

Attempts 1 to 3 replayed the model's own warm start, which wrote a DCO wait of
ceil(startup_dco f_ref) + 2 edges (5 at typical) and read back its warm codes before the
warm-start write, while the transistor deck's wrapper writes a DCO wait of 2. The model
reached the placed edge on edge 20 and the transistor run on edge 13, and its modulator's
dither stood 3 steps further on. The earlier explanation of the remaining difference, a
dither phase set by the transistor run's waits on the 500 MHz start reference, was wrong,
since the logic counts the same edges there (failure note on the model replay on another
count of edges). With attempt 4 both runs take the same decisions, codes and bands on every
edge from the reset until cycle 5 after the placed edge at typ, cycle 8 at slow and cycle 6
at fast. The table below is the bench's print at typ (attempt 5, commit a55f103). Edges
count from the one before the reset release and cycles from the placed edge. Transistor and Model give each
run's error in ps, Early its decision (1 for early) and Fine its fine code, and Lag is the
transistor run's time in ps from the last rising tank crossing to the feedback edge.

.. table:: Both runs edge by edge at typ (loop bench, commit a55f103, schematic)

   ====  =====  ==========  =====  ====  ==========  =====  ====  =====
   Edge  Cycle  Transistor  Early  Fine  Model       Early  Fine  Lag
   ====  =====  ==========  =====  ====  ==========  =====  ====  =====
   9     -4                0      42               0      42
   10    -3                0      42               0      42
   11    -2                0      43               0      43
   12    -1     +114.055   0      42    +114.055   0      42    60.09
   13    0      +15.101    0      42    +15.101    0      42    55.97
   14    1      +13.473    0      42    +13.670    0      42    55.57
   15    2      +11.729    0      41    +12.239    0      41    55.10
   16    3      +7.562     0      41    +8.990     0      41    54.09
   17    4      +3.555     0      41    +5.592     0      41    53.34
   18    5      +0.050     1      41    +2.194     0      41    52.96
   19    6      -3.286     1      42    -1.203     1      42    52.86
   20    7      -4.719     1      43    -2.785     1      41    52.80
   21    8      -4.298     1      43    -6.032     1      43    52.71
   22    9      -3.583     1      43    -5.800     1      43    52.71
   23    10     -2.913     1      44    -5.263     1      43    52.74
   ====  =====  ==========  =====  ====  ==========  =====  ====  =====

Edges 0 to 8 hold band 16, fine 32 and late in both runs, and every edge from 9 on holds
band 14. The first difference is the transistor run's early decision on edge 18 at
+0.050 ps, within 0.1 ps of the balance point. The codes agree up to there, yet the model's
error is 2.1 ps behind by then, and it turns one cycle later. At fast the first difference
is on edge 19 (cycle 6), where the transistor run decided early at +0.379 ps and the model
late at +4.23 ps, and at slow on edge 21 (cycle 8), early at +1.256 ps against late at
+0.790 ps. Neither of these transistor decisions lies within 0.1 ps of the balance point of
the bbpd bisection.

Since the transistor run waits for its feedback output to be low, its detector decides
early on edges 2 to 11, while the feedback is held low, and the model decides late. The
bench counted those decisions and printed edge 2 as the first difference at every corner
in the whole CI run of commit 88e66d2 (failure note on the replay's decisions on a held
feedback). The rule now leaves them out. The whole CI run of commit 6e0c9be, on that rule, printed
edge 23 (cycle 10) at typ, where the transistor run decided early at -1.933 ps and
the model late at +1.688 ps, none at slow over the eleven cycles, and edge 19 (cycle 6) at
fast, early at +0.642 ps against late at +4.310 ps. The codes and bands of both runs agree
on every edge at every corner.

With the codes the same, the growth of the model's error less the transistor run's is
accounted for cycle by cycle by two terms measured on the transistor record. The first is
the change of the divider lag, which falls by 4.1 ps from the unplaced to the placed edge at
typ and then by 3.0 ps over cycles 0 to 5 at typ, 3.7 ps over cycles 0 to 6 at fast and
4.4 ps over cycles 0 to 10 at slow, while the model holds its feedback delay constant. The
second is the tank's own frequency, timed over the 32 cycles of each feedback period, less
the model's at the same code. It is 0.05 to 0.10 MHz below the model's at typ, within
0.07 MHz of it at fast, and 0.13 to 0.23 MHz below it at slow, since the tank runs slower
after the divider's release than over the cycles before the first feedback edge where the
offset is taken. The two terms take opposite signs. At slow they nearly cancel (4.1 ps of lag
against 4.5 ps of tank by cycle 8), which is why the figure there is 3.25%, while at typ the
tank term takes up 1.1 of the 3.0 ps and at fast it takes up none.

The divider lag does not settle with the time since the release. It follows the error of the
edge, falling by about a fifth of the error's fall while the edge is late, and it levels off
once the error passes zero, after cycle 5 at typ and cycle 6 at fast. At fast it also rises
from the unplaced to the placed edge. The balance runs of step 2 show the same pull of the
detector on its feedback input. Their decks differ only in the reference edge, and their
feedback edge comes later at VDD/2 the further the clock leads it, at typ by 2.6 ps at an
offset t_fb - t_ck of +14 ps and by 5.7 ps at +30 ps against the runs at the balance point.
The table below takes that pull at each cycle's error and compares it with the lag on the
transistor record (loop bench runs of attempt 5, schematic), both counted from cycle 0.

.. table:: Change of the divider lag and of the balance runs' pull from cycle 0, in ps

   ======  ============  =============  =============  ==============
   Corner  Lag, cycle 5  Pull, cycle 5  Lag, cycle 10  Pull, cycle 10
   ======  ============  =============  =============  ==============
   typ     -3.01         -3.41          -3.24          -3.58
   slow    -2.77         -3.26          -4.39          -5.32
   fast    -3.34         -4.04          -3.83          -4.79
   ======  ============  =============  =============  ==============

The balance runs' pull is 10 to 25% larger than the lag change of the transistor run, and
it has the same course at every corner.

Attempt 6 gives the model that pull. Its parameter file takes the balance runs' feedback
edge times less their time at the balance point, as a table over the offset, with runs
less than 0.5 ps apart averaged since the bisection's last runs differ by a few fs. The
model adds the pull at the edge's own offset to its error at the detector, and the
reference placement takes it out again. The pull is zero at the balance point, so the
decisions do not change. The attempt was replayed offline with the model built from it, on
the saved records of attempt 5, and gave 17.0%, 35.8% and 5.0%. At typ and fast both runs
take the same decisions, codes and bands on every edge. At slow the model runs ahead by
about 0.5 ps a cycle from cycle 1 at the same code, which is the tank term above with
nothing left to cancel it, and the runs part on edge 20 (cycle 7).

Attempt 7 adds to attempt 6 the fine gain of the model bench's fine step run (-0.570,
-0.526 and -0.627 MHz a unit at typ, slow and fast) in place of the chord of the table
(-0.630, -0.575 and -0.678 MHz a unit). The replay's warm band takes that gain through the
table's frequency at the offset point, so the offset keeps its value and a unit of code
moves the model's tank as far as the step run moves the transistor tank. Replayed the same
way, it gave 4.5%, 25.3% and 7.5%. The runs part on edge 20 at slow and edge 19 at fast.

Two more replays were made on the same records as checks, not as attempts. The step run's
gain without the pull gave 34.0%, 6.9% and 25.2%. The pull with the offset taken from the
DCO read at the code nearest the warm integral (section 2) in place of the transistor run
gave 30.2%, 3.3% and 40.5%. That read lies 0.24, 0.20 and 0.32 MHz below the replay's offset
at typ, slow and fast. At slow it comes close to where the tank runs after the release, and
at typ and fast it lies about 0.17 and 0.32 MHz below it.

Two block runs test the explanations given before these attempts, a settling of the dividers
after their release and a tank slowed by the running dividers, and neither has an input to
give. Both were run by hand with the bench's decks on the records' netlist (schematic). A
106 ns run of the divider deck of step 3 at typ, with the detector's clock held high, gave a
lag of 49.85 ps on the first OUT edge after the release and 49.80 ps on each of the nine
after it, so the dividers do not settle after their release. A DCO read at the warm code
with the dividers running, against the same read with them held (section 2's deck), moved
the tank by +0.004 MHz at typ and -0.018 MHz at slow, far short of the 0.13 to 0.23 MHz by
which the slow tank falls. At fast the two halves of each read differ by 0.4 MHz, so that
pair resolves nothing. The held reads repeat the saved reads within 0.001 MHz. These runs
took 225 CPU s for the divider and 184 s for the six reads.

No attempt brings all three corners within 20%, so the model and the bench are left as they
were and the row stays pending. What remains is the tank at slow. Against the model at the
same code its frequency falls by 0.24 MHz from 157 to 197 ns into the run, across the window
where the offset is taken, and it keeps falling for 40 ns after the release at 187 ns. No
block run of the bench follows the tank over that time, and taking the drift from the
transistor run's compared cycles would fit the model to the result that it is compared with.

The runs of attempt 5 took 1887, 1579 and 1852 CPU s (user plus system) at typ, slow and
fast on a loaded machine, the runs at typ and fast side by side, against 1480 s for the run
at typ just before the repair (commit 291f181, made alone). The block runs' decks are the same in both runs at
typ and took up to 46% more CPU in the later one (DCO reads 229 against 171 s, detector 83
against 57 s), so the difference is the machine's load. The repair adds no run. The
transistor run records the logic's decision and band as well, and the replay stays one
model run of 60 cycles.

7.1 The figure over ten cycles
------------------------------

Attempts 1 to 7 summed all eleven errors, the placed edge among them. The model is placed on
that edge within 0.1 ps, so it added nothing to the difference and 18.8 to 20.2 ps to the
transistor run's sum, and every figure above is smaller than the defined one. On the replay
rows of the whole CI run of commit 2970623 the defined figure was about 14, 6 and 24% at
typ, slow and fast. The bench now takes the ten cycles after the placed edge (section 1) and
gives the replay the three inputs of attempts 6 and 7 and the drift run, none taken from
the compared cycles. The attempts on the defined figure are given below (model against
schematic with the extracted core, ``signoff sim signoff/lesca.toml loop`` a corner).

.. table:: Attempts at the model agreement row over the ten cycles

   =======  ==============================================================  ====================
   Attempt  Change                                                          step_error_pct
   =======  ==============================================================  ====================
   8        Pull, the fine step run's gain in the warm band, and the drift  11.9, 7.7, 8.3
            of a 280 ns run of the whole lesca_pll, taken read by read
            (working tree of commit 33652a5, Ki shift 3 in every gear)
   9        As 8 on the product gains (Ki shift 5, Ki at least one LSB),    15.7, 24.0, 11.4
            with the drift run holding the bias, the DCO and lesca_div2,
            and the line fitted to its reads (commit a8adaab)
   10       As 9, with the drift run's fine code stepping between the two   17.1, 17.2, not run
            whole units about the warm integral every half reference
            period, as the modulator moves it (replayed by hand on the
            records of attempt 9 at typ and slow, drift decks of the
            bench run alone)
   10       The same in the bench (whole CI run of commit cb76380), the     none, 18.17, none
            drift run stopped by ngspice at typ and fast
   11       As 10, with the stepped unit's code edges at 500 ps (whole CI   22.01, 37.47, 11.34
            run of commit 483407f)
   =======  ==============================================================  ====================

Attempt 8 met the row at the three corners, but its RTL gave gear 1 four times its Ki, and
the ten-cycle transistor run at fast overshot to -12.27 ps and missed its fall rule (7.22 ps
against 9.74 ps needed), so lock_corners failed there and the gains were changed (lesca_ctrl
datasheet, section 3.7). Replays of its records by hand with parts of the model taken out
show what each part does.

.. table:: Replays of attempt 8 with parts taken out, step_error_pct at typ, slow and fast

   ============================  ====================
   Model                         step_error_pct
   ============================  ====================
   Pull, step gain and drift     11.9, 7.7, 8.3
   Without the drift             2.7, 10.7, 4.5
   Without the pull              13.6, 31.2, 27.5
   Step gain alone               19.3, 21.7, 25.0
   ============================  ====================

The pull does most of the work at every corner. The drift helps at slow and costs at typ
and fast, where the tank hardly drifts and the drift run's reads scatter by about 0.15 MHz
rms over 32 tank cycles, about as much as the drift at slow. The whole lesca_pll also took
900 to 1030 CPU s over the run's 280 ns at a 12.5 ps step, more than the transistor run. The
drift run of attempt 9 therefore holds only the bias, the DCO and its load lesca_div2, as the
dco bench does, and the replay takes the straight line fitted to its reads. Its reads at slow
fell 3.2 to 3.4 kHz a ns against 3.9 to 4.5 kHz a ns for the whole lesca_pll (reads over 32
and 64 tank cycles). It still took 825 to 885 CPU s a corner, against 747 to 864 s for the
transistor run, so the loop bench took 2052 to 2276 CPU s a corner against 1400 to 1571 s in
the whole CI run of commit d94af01. A 25 ps step saved only 15% of it at slow.

Attempt 9 restored the transistor run's fall at fast (13.60 ps against 9.74 ps needed) and
locked at every corner, and at fast, 1.14 V and 125 C (crossing run) it gave 6.5% with lock.
It missed the row at slow. Its replays by hand show the drift run's line as the cause.

.. table:: Replays of attempt 9 with parts taken out, step_error_pct at typ, slow and fast

   ============================  ====================
   Model                         step_error_pct
   ============================  ====================
   Pull, step gain and drift     15.7, 24.0, 11.4
   Without the drift             1.7, 16.5, 10.8
   Without the pull              30.3, 49.2, 35.6
   Step gain alone               17.3, 14.5, 33.3
   Drift doubled                 33.3, 67.7, 12.3
   ============================  ====================

At slow the model without the drift runs ahead of the transistor run by about 0.3 ps more
each cycle, and with the line of -3.43 kHz a ns it falls behind by about 0.5 ps a cycle, so
the transistor tank drifts by about a third of the drift run's line. At typ the transistor
run needs no drift at all, where the drift run's line falls 1.67 kHz a ns. The drift run
held one fine code, where the transistor run's modulator steps the code every half
reference period. Attempt 10 steps the unit at the warm integral in the drift run at the
reference rate, as the modulator would, which flattened the line at slow to -2.88 kHz a ns.
Replayed by hand on the records of attempt 9 it gave 17.1% at typ and 17.2% at slow, and at
fast, where the figure changed by less than 1.5 points between no drift and twice the drift,
it was not run. In the whole CI run of commit cb76380 the bench gave 18.17% at slow, and at
typ and fast the drift run stopped ngspice with a time step too small just after a falling
code edge (failure note on the drift run stopped on its code edges). At fast, 1.14 V and
125 C the same commit gave 10.79% with lock (``signoff sim crossings/lesca_crossings.toml
loop --corner fast_hot_low``, 2214 CPU s). Attempt 11 puts the stepped unit's code edges at
500 ps, so the drift run goes through at every corner, and section 7.2 gives its figures.

7.2 Attempt 11 in the whole CI run
----------------------------------

The loop bench of the whole CI run of commit 483407f (``bash .ci/run`` on a clean clone with
an empty HOME, model against schematic with the extracted core) gave the figures below.

.. table:: Loop bench, whole CI run of commit 483407f

   ==================================  =======  =======  =======
   Figure                              typ      slow     fast
   ==================================  =======  =======  =======
   locked                              1        1        1
   transistor_first_error_ps           18.82    20.19    19.49
   replay_drift_khz_per_ns             -2.28    -4.52    -0.35
   step_error_sum_difference_ps        23.28    33.33    9.12
   step_error_sum_transistor_ps        105.78   88.96    80.45
   step_error_pct (max 20)             22.01    37.47    11.34
   CPU s, drift run                    723      692      772
   CPU s, transistor run               938      850      919
   CPU s, whole bench                  2160     1953     2107
   ==================================  =======  =======  =======

The loop locks at every corner, and the agreement misses its row at typ and slow. At slow
the drift run's line fell 4.52 kHz a ns, against 2.88 kHz a ns with the 50 ps code edges
by hand, where the replays of attempt 9 put the transistor run's drift at about a third of
that attempt's 3.43 kHz a ns. Four
attempts over the ten cycles are recorded, and the row stands on signoff/pending with its
best figure, 24.0% at slow on attempt 9, the worst corner of the attempts that ran at every
corner on the product gains.

8. Open points
==============

The transistor run's gain rule takes the chord gain of the fine bank, which is 8 to 10%
above the gain of the model bench's fine step run at every corner, while the model's warm
band now takes the step run's gain. The model holds the feedback delay constant. The drift
run follows the tank without the
dividers' later stages and the detector, and its fitted line leaves out any curvature of the
tank's settling over the replay's span.
