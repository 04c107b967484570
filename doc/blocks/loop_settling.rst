.. ==========================================================================
.. loop_settling.rst  settling run on a fitted oscillator and dividers
.. ==========================================================================

==================================================
Loop settling run, fitted oscillator and dividers
==================================================

1. Design
=========

The whole transistor loop costs about 2.9 CPU seconds a ns at typical, most of it in the
128 rfmode=1 varactor devices of lesca_dco, so 300 reference cycles would take about two
and a half CPU hours a corner. The settling run takes its place for the settling figures. lesca_refbuf and lesca_bbpd stay on transistors,
and the logic runs in d_cosim with the bridges of the loop bench. lesca_dco, lesca_div2,
the two lesca_cml2cmos and lesca_div16 are replaced by one bench-only block,
lesca_fitted_dco_divider (``benches/behavioural/lesca_fitted_dco_divider.spice``), whose
parameters are fitted at the corner of the run from short transistor runs of the same
bench run. The code is ``benches/loopsettle.py``.

The block integrates the DCO phase on one node and never takes 3.2 GHz time steps. The
frequency is

    f = f0 + kfine * n + kband * (band - band0)

where n is the sum of the 64 fine bits of the logic, delayed by the DCO to feedback delay.
The phase counts DCO cycles from the release of DIV_RST_N and stands still while it is low.
The Johnson state S0 to S7 and the internal node O7 of the last flop are smooth square
waves of that phase, each edge lagging its strobe edge by the fitted flop delay and
shaped to the fitted transition time. O7 and S7 drive the two output inverters of
lesca_div16, which stay on transistors with that block's wire loads, so the detector sees
the real source impedance and the real kickback on D and DB. In reset every state bit is
low and OUT is low, as in lesca_div16. The mask that opens the outputs after the release
is held at exactly zero in reset, so nothing in the deck before the release depends on the
start phase.

A run of 300 cycles takes about 65 CPU seconds at typical with a 50 ps step limit. The run
starts warm at the band of the fit, with the integral that gives 3.2 GHz on the fitted line
unless the caller gives one, so the fit is made at the band where the loop runs.

2. Fitted parameters
====================

Every parameter comes from a transistor run at the corner of the settling run, as listed
below. Times are between VDD/2 crossings, the DCO at its differential zero crossing.

.. table:: Parameters of lesca_fitted_dco_divider and their source

   ===========  =================================================  ==================================
   Parameter    Fitted from                                        Transistor run
   ===========  =================================================  ==================================
   f0, kfine    Least-squares line through the DCO frequency at    lesca_pll at fixed codes, read
                the warm band at fine 0 and 64. kfine must be      from 2 to 4.5 ns on the settled
                negative, since more units add capacitance.        swing (loop.dco_frequency)
   kband        Band step, optional. Without it a band move by     dco bench or two bands of the
                the logic stops the run with an error.             DCO runs
   delay        DCO rising crossing to STB0 rising, plus STB0      Divider run below
                rising to O7 falling. It delays the fine code.
   lag7         STB0 rising to O7 falling, in strobe periods       Divider run below
   lagstate     STB0 rising to S7 rising, in strobe periods        Divider run below
   sharp7       O7 falling, 10 to 90% time                         Divider run below
   sharpstate   S7 rising, 10 to 90% time                          Divider run below
   start        Start phase, chosen so that the first feedback     Alignment runs of the settling
                edge lands 30 ps after the balance point           deck itself
   ===========  =================================================  ==================================

The divider run (``measure_divider``) drives lesca_div2 from a 3.2 GHz differential sine
of 0.35 V about VDD behind 150 ohm, with lesca_bias, the two lesca_cml2cmos with their
100 fF strobe loads, 4 by 4 um cap_cmim dummies on STB90, STB180 and STB270, and lesca_div16
loaded by lesca_bbpd and 5 fF of wire on OUT and OUTB. The dummies are smaller than the
40 fF of lesca_pll. The state outputs are unloaded, as in lesca_pll. It runs 9 ns with a 3 ps
step and takes its figures at the first OUT edge after the reset is released. It also
gives the OUT delay, rise time and OUT to OUTB skew, which are compared with the model
below.

3. Start and measurement
========================

The reference runs at 100 MHz from 1 ns, and the logic is reset until 5 ns. The d_cosim
wrapper then writes the waits (2 cycles each), the warm band, the warm integral and the
control word, and lesca_ctrl runs both waits with the warm codes and starts gear 1 at the
divider's release, about 116 ns into the run. The cycles are counted from the first
reference edge, so the first feedback edge falls in cycle 12. It follows the release by
eight counted strobe edges, so its position within one strobe period is set by the start
phase. Up to four alignment runs of 12 cycles search the start phase until the first time
error is within 0.5 ps of its target, 30 ps in the loop bench. The first run is made at a start phase of 0.5, and the
step to the second assumes that the error falls one strobe period a unit of start phase.
Detector kickback on D makes it fall faster near the clock edge, about 1.15 strobe periods
a unit, so later runs step on the secant through the two runs nearest the target. A secant outside
0.5 to 2 strobe periods a unit is taken to span a jump and is passed over for the next
nearest run. A step that would leave the bracket of runs above and below the target is
replaced by the interpolation between them, and an aim outside one strobe period is tried
once at the end of the period. The full run takes the start phase of the last alignment
run, and its first error must again be within 0.5 ps of the target.

The time error of each reference cycle is t_fb - t_ck - balance at the detector pins,
taken by ``loopmeasure.time_errors``. The run is locked when the lock output is high
through every one of the last 60 of its 300 cycles and every error there is within 5 ps
(``loopmeasure.judge``). A lock output that rises inside that window fails. The balance
point is given to ``settle`` as t_fb - t_ck, which is the negative of the figure printed by
the bbpd bench.

``model_balance`` finds the balance point of the detector driven by the fitted divider
with the bisection of the detector bench (14 runs, 4 ps step). The difference from the
transistor balance point shows how well the model reproduces the detector input. It was
+5.74 ps against +3.19 ps from ``loop.balance_point`` at typical, in a standalone run
before the settled DCO reads.

4. Results
==========

The settling runs below are those of the loop bench, ``signoff sim signoff/lesca.toml loop
--corner CORNER``, on the schematic blocks of the corner. They were made when the bench ran
benches/looptwo.py alone, before it became the second mode of the model bench and before
the 124 kHz tail gate filter and the differential strobe buffers were merged, so they
cannot be made again on the present source. Each starts with the first feedback edge
30 ps late against the balance point of the loop bench, and the fit takes the fine line
through 3.2 GHz at the warm integral with the chord gain of the settled reads. The
settling run holds no device noise.

.. table:: Settling runs (loop bench, fitted oscillator and dividers, 300 cycles)

   ==============================  =========  =========  =========
   Figure                          typ        slow       fast
   ==============================  =========  =========  =========
   Band, integral                  15, 16.55  9, 41.44   20, 46.36
   Balance point (ps)              +3.19      +6.85      +1.91
   Alignment runs                  3          4          4
   settle_locked                   1          1          1
   settle_gear_shift_cycle         45         45         45
   settle_lock_rise_cycle          173        109        173
   settle_final_error_ps           +0.69      +0.97      +0.58
   settle_worst_error_last60_ps    2.12       2.11       1.74
   settle_cpu_s                    77         58         61
   ==============================  =========  =========  =========

At typical the loop pulls the late edge in during gear 1, crosses zero at cycle 24 and
shifts to the tracking gear at cycle 45. The gear shift leaves the edge about 6 ps late,
and the tracking gear walks it back by about cycle 100. The lock detector's 64-cycle window
then raises the lock output at cycle 173. That is inside the last 60 cycles of a 200-cycle run, and 67 cycles before the
window of the 300-cycle run. The lock transient of the typical run is in
doc/img/lock_transient.png, drawn by ``make lock-plot`` from the run's cycle table.

``make settle-release`` runs the settling run alone at typical (``benches/loopsettle.py
--first-error-ps 312.5 --cycles 540``), from a first error that a warm start's release can
leave and that takes gear 1 past its windows. On commit d796735, with the fit taken on the
extracted core, three alignment runs placed the first error at 312.49 ps, gear 1 carried the
edge to 67 ps early, and acquisition returned to gear 0 at cycle 177 and to gear 1 at cycle
305. Tracking began at cycle 370 and lock rose at cycle 434. The last 60 cycles held lock
with a worst error of 1.50 ps and a final error of +0.62 ps, and the bench took 301 CPU s,
100 s of them in the run itself. Its transient is in doc/img/lock_transient_release.png,
drawn by ``make release-plot``.

5. Limits
=========

The model holds one line of frequency against fine count at the warm band, so it does not
show the curvature of the varactor bank or a band move without a fitted band step. It has
no supply or substrate coupling from the oscillator and dividers, no phase noise and no
DCO response to a code update beyond the delay. The falling edges of O7 and S7 reuse the
rising edge shapes. The settling run holds no device noise.
