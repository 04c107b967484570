.. ==========================================================================
.. warm-release-first-error.rst  warm start from the release's first error
.. ==========================================================================

=======================================
Warm start from the release's first error
=======================================

1. Symptom
==========

A warm start releases the divider on a falling edge of clk_ref, so its first feedback edge
lands anywhere within one STB0 period (625 ps) of the reference edge. The logic bench cases
warm_release_* place that first error from -625 to +625 ps in steps of 31.25 ps on the typ,
slow and fast tables, at the calibrated band and integral, for 3000 cycles each. On the
logic of commit 5367270, 45 of the 123 failed (logic bench, model with the Verilated logic,
noise off). From first errors of 312.5 to 593.75 ps either side, and from 156.25 ps at typ
and slow, lock was declared and lost about 256 cycles later, or never declared. At typ from
-437.5 ps the error still reached -210 ps at cycle 680.

2. Cause
========

A warm start runs gear 1 from the release. Its Kp of 512 LSB moves the phase about 2 ps a
cycle, and its Ki of 16 LSB adds to the integral on every one-sided decision of the
pull-in. From -437.5 ps at typ the first crossing came 93 cycles after the first feedback
edge with the integral 2.9 units above the warm integral, so the phase ran on to +140 ps.
Two things then handed a wrong mean to the tracking gear.

- A window of 32 that holds the first crossing can count balanced. From 156.25 ps the first
  window held 16 late decisions and then 16 early ones, one change of sign, with the
  integral 1.25 units wound up, and gear 1 handed over on it.
- A window that runs out unbalanced after the last of the three extra windows was taken
  anyway, with the phase still 100 ps or more from the balance point.

The tracking gear (Kp 12, Ki 1 LSB) then hunted 100 to 200 ps about the balance point with a
period of about 10 us. A lock window of 64 centred on a zero crossing of the hunt held 16
or fewer unbalanced decisions, so lock was declared, and the lean test raised lol four
windows later. The earlier warm-start cases placed the first error 0 to 40 ps from the
reference edge, where gear 1 alone pulls in.

3. Attempts
===========

Each attempt below ran the 123 warm starts of the warm_release cases on the model for 6000
cycles each, and attempts 2 and 3 also ran the logic bench.

1. Acquisition returns to gear 0 once when the last extra window is unbalanced, except at a
   rail and in the gears of a band hop. Three cases still failed (156.25 ps early at typ and
   156.25 ps either side at slow), since their first window held the lone crossing and
   counted balanced.
2. As 1, with each half of the window held to 5 to 11 early decisions of 16 as well. The
   sweep passed, but warm_offset_down_1p75mhz and warm_offset_up_1p75mhz raised lock 421
   cycles after the first feedback edge against their limit of 240, and shift_mean_gear0 and
   shift_mean_gear1 never locked. Windows that had handed over well, with the phase a few
   ps from the balance point, failed the test of the halves.
3. Halves held to 2 to 14, and the return to gear 0 only after a last window with at most
   one or at least 31 early decisions. The logic bench and the sweep passed. A wider sweep
   with the DCO 0.5 and 1 MHz either side at the warm codes and the balance point at five
   positions of the fine code (7575 warm starts, 12.5 ps steps, 3000 cycles each) failed
   146, where the last window held the first crossing with 24 early decisions of 32.

4. Fix
======

lesca_pi counts the changes of sign of the decisions in each averaging window, up to two
(``turned``). Gear 1 hands over on a window that is balanced and has turned twice. After the
last extra window it hands over if the window has turned twice, since the phase then lies
about the balance point, and otherwise acquisition returns to gear 0 with the integral as it
stands and runs gears 0 and 1 once more. The return is taken once an acquisition and never
at a rail, so that the rail loss of tracking still acts (lesca_ctrl datasheet, section 3.3).
The gears that follow a band hop take it too. No case of the logic bench or tb_loop changes
its verdict when they do not, so they carry no exception.

The thresholds were tried on the wider sweep at 25 ps steps, two positions and offsets of 0
and 1 MHz either side (918 warm starts). A return only after a window with no turn failed 34
of them. A return also after two turns failed warm_offset_up_1p75mhz, whose last window
turns exactly twice. A hand-over on two, three or four turns passed everything, and two are
taken, the same count as the return.

On the fixed logic the 123 cases pass. The cases from first errors within 250 ps either side
at typ and slow, and within 281.25 ps at fast, never return to gear 0, and their lock rises
129 to 356 cycles after the first feedback edge as before. The other 70 return, and their
lock rises 421 to 454 cycles after the edge. Every other case of the logic bench gives the
same first lock and end state as before, except the two listed misses 2.5 MHz off, which now
raise lock 421 cycles after the edge and hold it, and the warm_band cases. Each restart in a
wrong band now also returns to gear 0 before its loss, so seven of those eight lock up to
1024 cycles later, at up to 28.2 us, and warm_band_up_1 590 cycles earlier. The return is exercised on transistors
by the settling run from a 312.5 ps first error (make settle-release), and the branch
patches gear_no_turns, gear_no_fall_back and their neighbours each fail cases of the bench
(lesca_ctrl datasheet, section 7.3).
