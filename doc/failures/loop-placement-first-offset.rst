.. ==========================================================================
.. loop-placement-first-offset.rst  placed edge at the first edge's offset
.. ==========================================================================

======================================
Placed edge at the first edge's offset
======================================

1. Symptom
==========

In the whole CI run of commit db30183, the first with the extracted lesca_dco_core, the
ten-cycle transistor run at slow placed its first error at 14.24 ps, 0.76 ps outside the
window of 20 plus or minus 5 ps, so placed_ok was 0 there. Typ and fast gave 18.19 and
19.26 ps, and the schematic 18.17 to 18.99 ps at every corner (whole CI run of commit
0455823).

2. Cause
========

The saved slow run gives the terms below, taken from its own waveforms and from the
detector runs of the same bench. They add up to the first error that it printed.

.. table:: Terms of the placed first error at slow (loop bench, commit db30183, extracted)

   ===================================================================  =========
   Term                                                                 ps
   ===================================================================  =========
   Target                                                               20.00
   Tank, 32 periods after the first edge less 32 of the 64 before it    +0.11
   Divider lag, placed edge less first edge                             -2.65
   Detector pull added by the placement                                 -3.56
   Reference edge earlier than placed                                   +0.36
   Sum                                                                  14.26
   Printed first error                                                  14.24
   ===================================================================  =========

The fine code was 26 from 23.2 ns, well before the 64 tank cycles that the placement timed,
to 212.2 ns, after the placed edge, so no step of the modulator fell between them and the
tank term is the DCO's own drift of 0.03 MHz. The first feedback edge came 34.97 ps after
its reference edge (unplaced error 28.13 ps), inside the detector's pull. The detector deck
puts the pull there 6.50 ps above that at the balance point, against 2.77 ps with the clock
259 ps ahead, which is the run the placement took for every first edge behind its
reference. It therefore added 3.56 ps where the lag fell by 2.65 ps. The target run of that
placement also landed at an offset of 33.0 ps, its 20 ps plus its own pull, where the pull
is 1.2 ps larger than at the target offset of 26.85 ps. That is the size of the overshoot
of about 1.5 ps listed for the schematic runs (loop_placement_margin), which were not
repeated.

Of the 0.36 ps by which the reference came early, 0.26 ps is rounding. The control block
handed the new delay to alter as $&shifted, which ngspice writes with 6 digits (1.82011e-07
for 1.8201126e-07 s). Its meas results keep 7 digits, 0.1 ps at 200 ns.

The modulator is a hazard of the same size at other codes. In a hand run of the same deck
with the warm integral at 25.5 in place of 25.92 the code stepped on every half cycle. The
64 cycles before the first edge then held a mean code of 25.75 against 25.50 in the placed
interval, which would have placed the edge 0.52 ps early. A unit of code moves the placed
edge by 2.0 ps at slow.

3. Fix
======

The detector's pull is a table over the offset t_fb - t_ck. It holds the balance
bisection's runs, one run aimed at the target offset and runs with the clock 250 ps after
the edge and 85, 150, 200 and 250 ps before it, and the placement takes it at the target
offset and at the first edge's own offset. The source is moved 8.5 ns after its rising
edge, while the old and the new waveform are both low, and the tank crossings up to the
move are counted, so every code that drives the placed interval is in the count. The few
cycles after the move are taken at the period measured from 6.5 ns on. The placement adds
intervals measured with trig and targ and hands the pulse to alter as a vector, so no
figure passes through fewer than 7 digits of an interval.

4. Results
==========

The loop benches below ran through signoff sim at commit c7ffa10 on the extracted
lesca_dco_core, slow alone and then typ and fast side by side, against the whole CI run of
commit db30183 on the same netlist. The error terms split each new first error as in
section 2, with the reference's move counted with the lag.

.. table:: Placed first error before and after the fix, extracted core

   =================================  ==========  ==========  ==========
   Figure                             typ         slow        fast
   =================================  ==========  ==========  ==========
   First error, db30183 (ps)          18.19       14.24       19.26
   First error, c7ffa10 (ps)          18.82       20.19       19.38
   placed_ok, c7ffa10                 1           1           1
   First edge's offset (ps)           -287.5      +35.0       +236.5
   Pull added (ps)                    +4.13       -1.36       +2.38
   Tank term (ps)                     -0.03       -0.04       -0.08
   Pull less lag and reference (ps)   -1.20       +0.23       -0.55
   =================================  ==========  ==========  ==========

The tank term stays within 0.08 ps at every corner, and within 0.07 ps in the hand run with
the code stepping on every half cycle. What remains is the detector's pull, of which the
transistor runs show 71 to 83% from the first to the placed edge. Over the table's range
the pull at the first edge lies between -0.5 and 12.8 ps above the balance point at slow,
against 5.1 ps at the target, so a first edge anywhere near its reference should land
within about 2.5 ps of the target.

The ten-cycle run at slow now misses its gain rule (1.12 against 1.80 ps a unit, within
30%). Its changes of error by fine code (-3.05, -2.36 and -0.32 ps at 24, 25 and 26) are
those of the run of db30183 (-3.11, -2.21 and +0.23 ps), and the model's replay of the new
run gives 1.03 ps a unit on the same codes. The run of db30183 reached codes 26 and 27 in
its last two cycles, while the new run, starting 6 ps later, turns only after its tenth
cycle. The settling run at slow still locks late, as before (loop-slow-extracted).
