.. ==========================================================================
.. loop_settling.rst  settling run on a fitted oscillator and dividers
.. ==========================================================================

==================================================
Loop settling run, fitted oscillator and dividers
==================================================

1. Design
=========

The whole transistor loop costs about 80 CPU minutes a corner for 200 reference cycles,
most of it in the 128 non-quasi-static varactor devices of lesca_dco. The settling run
takes its place for the settling figures. lesca_refbuf and lesca_bbpd stay on transistors,
and the logic runs in d_cosim with the bridges of the loop bench. lesca_dco, lesca_div2,
the four lesca_cml2cmos and lesca_div16 are replaced by one bench-only block,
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
low and OUT is low, as in lesca_div16.

A run of 200 cycles takes about 50 CPU seconds at typical with a 50 ps step limit, and
the fit runs add about 75 CPU seconds. The run starts warm at the band of the fit, with
the integral that gives 3.2 GHz on the fitted line unless the caller gives one, so the fit
is made at the band where the loop runs.

2. Fitted parameters
====================

Every parameter comes from a transistor run at the corner of the settling run, as listed
below. Times are between VDD/2 crossings, the DCO at its differential zero crossing.

.. table:: Parameters of lesca_fitted_dco_divider and their source

   ===========  =================================================  ==================================
   Parameter    Fitted from                                        Transistor run
   ===========  =================================================  ==================================
   f0, kfine    Least-squares line through the DCO frequency at    lesca_dco with coil, bias and
                the warm band at fine 0 and 64. kfine must be      lesca_div2 load, 3 ns from .ic
                negative, since more units add capacitance.        (loop.dco_frequency)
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
of 0.35 V about VDD behind 150 ohm, with lesca_bias, the four lesca_cml2cmos with their
100 fF strobe loads and dummies, and lesca_div16 loaded by lesca_bbpd and 5 fF of wire on
OUT and OUTB. The state outputs are unloaded, as in lesca_pll. It runs 9 ns with a 3 ps
step and takes its figures at the first OUT edge after the reset is released. It also
gives the OUT delay, rise time and OUT to OUTB skew, which are compared with the model
below.

3. Start and measurement
========================

The reference starts 1 ns into the run, the logic is reset until 5 ns and then writes the
warm band and integral and starts in gear 1, as in the loop bench. The first feedback edge
follows the divider release by eight counted strobe edges, so its position within one
strobe period is set by the start phase. Up to four alignment runs of 12 cycles move the
start phase until the first time error is within 0.5 ps of 30 ps. The step is not one for
one, because detector kickback on D shifts the measured crossing near the clock edge.

The time error of each reference cycle is t_fb - t_ck - balance at the detector pins,
taken by ``loopmeasure.time_errors``, and the lock verdict, gear shift and lock rise cycles
are those of the loop bench (lock output high and every error within 5 ps over the last
60 cycles). The balance point is given to ``settle`` as t_fb - t_ck, which is the negative
of the figure printed by the bbpd bench.

``model_balance`` finds the balance point of the detector driven by the fitted divider
with the bisection of the detector bench (14 runs, 4 ps step). The difference from the
transistor balance point shows how well the model reproduces the detector input.

4. Results at typical
=====================

All runs below were made at typical (tt, 27 C, 1.2 V) with the schematic blocks, as standalone
runs of the functions of ``benches/loopsettle.py`` with SIGNOFF_HEADER and SIGNOFF_NETLIST
set as sign-off sets them. The settling run holds no device noise. The fit figures are
listed below.

.. table:: Fit at typical, band 15 (transistor runs, schematic)

   ==============================================  ============
   Figure                                          Value
   ==============================================  ============
   DCO at fine 0, band 15                          3.208478 GHz
   DCO at fine 64, band 15                         3.168074 GHz
   kfine                                           -0.6313 MHz
   Warm integral for 3.2 GHz                       13.43
   DCO crossing to STB0 rising                     246.0 ps
   STB0 rising to O7 falling                       76.5 ps
   O7 fall time, 10 to 90%                         119.6 ps
   O7 falling to S7 rising                         54.7 ps
   S7 rise time, 10 to 90%                         70.2 ps
   ==============================================  ============

The model is compared with the transistor divider in the next table. The balance points
are in the sign t_fb - t_ck.

.. table:: Fitted divider against transistors at typical (schematic)

   ===========================================  ===========  ==========
   Figure                                       Transistors  Model
   ===========================================  ===========  ==========
   OUT rise time, 10 to 90% (ps)                81.4         87.7
   OUT rising to OUTB falling (ps)              47.4         40.5
   Detector balance point, one decision (ps)    +5.81        +5.74
   ===========================================  ===========  ==========

The transistor balance point in this table comes from the same bisection with lesca_div2,
the four lesca_cml2cmos and lesca_div16 on transistors (12 runs, 167 CPU s). The loop
bench's own bisection (``loop.balance_point``), which clocks lesca_div16 from an ideal
30 ps strobe, gave +3.19 ps in a standalone run.

The balance point depends strongly on the load of the state outputs, because S7 also
drives the OUTB inverter and so sets the D to DB skew. With 2 fF on each state output the
loop bench's bisection gave -3.88 ps, the transistor divider run -2.82 ps and the model
-2.63 ps. The bbpd bench loads the state outputs with 2 fF and prints 2.85 ps with D
leading, which is -2.85 ps in this sign, so its figure does not apply to lesca_pll, whose
state outputs carry no load.

The settling runs are listed below. Each starts with the first feedback edge 30 ps late
against the balance point in the first column.

.. table:: Settling runs at typical (settle, fitted divider, 200 cycles)

   ===================  ======  ==========  ==========  ===========  ============  ======
   Balance point (ps)   locked  Gear shift  Lock rise   Final error  Worst error   CPU s
                                (cycle)     (cycle)     (ps)         last 60 (ps)
   ===================  ======  ==========  ==========  ===========  ============  ======
   +3.19 (loop bench)   1       42          106         +0.64        2.06          48
   +5.74 (model)        1       42          106         -1.84        3.38          50
   ===================  ======  ==========  ==========  ===========  ============  ======

Against the loop bench's balance point the loop pulls the late edge in at about 2.5 ps a
cycle in gear 1, crosses zero at cycle 21, overshoots to -4.5 ps and shifts to tracking at
cycle 42. Over the last 60 cycles the error stays between -0.66 and +2.06 ps. In both runs
the loop settles near +3.8 ps t_fb - t_ck, about 2 ps below the one-decision balance point
of the model. The CPU column is the 200-cycle run alone. The alignment runs add about
10 CPU seconds.

The script can also run on its own, ``/usr/bin/python3 benches/loopsettle.py`` with the
sign-off environment of the loop bench (every leaf cell in the netlist). It takes the band
and integral from the loop bench's band search and the balance point from its bisection,
makes the fit runs, ``model_balance`` and the settling run, and prints the figures named
settle_*. Its run at typical chose band 14 (integral 43.34) and gave the figures below.

.. table:: Bench run at typical (python3 benches/loopsettle.py, fitted divider, 200 cycles)

   ============================  =========
   Figure                        Value
   ============================  =========
   settle_locked                 0
   settle_gear_shift_cycle       42
   settle_lock_rise_cycle        170
   settle_final_error_ps         +0.80
   settle_worst_error_last60_ps  2.10
   settle_cpu_s                  50.7
   settle_balance_ps             +3.19
   settle_model_balance_ps       +5.74
   settle_bench_cpu_s            225
   ============================  =========

At band 14 the warm integral is 43.34, and the gear shift leaves the edge about 4 ps early,
from where tracking takes about 60 cycles to return. The lock output then rises at cycle
170, inside the judged window, so locked is 0 although every error of the last 60 cycles
is within 2.1 ps. At band 15 (integral 13.43) the same sequence raises lock at cycle 106.
The settling figures therefore depend on the fraction of the warm integral, and a run
longer than 200 cycles, or a lock rise by cycle 140 in every case, is needed for a
verdict that does not.

5. Limits
=========

The model holds one line of frequency against fine count at the warm band, so it does not
show the curvature of the varactor bank or a band move without a fitted band step. It has
no supply or substrate coupling from the oscillator and dividers, no phase noise and no
DCO response to a code update beyond the delay. The falling edges of O7 and S7 reuse the
rising edge shapes. The slow and fast corners have not been run.
