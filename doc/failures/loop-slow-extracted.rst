.. ==========================================================================
.. loop-slow-extracted.rst  loop lock at slow lost on the extracted core
.. ==========================================================================

=============================================
Loop lock at slow lost on the extracted core
=============================================

1. Symptom
==========

In the whole CI run of commit db30183, the first with the extracted lesca_dco_core and a
complete slow corner, the loop bench gave locked 0 at slow, so the lock_corners row, met
on the schematic, was missed. Both of its runs failed:

- The settling run shifted gear at cycle 78 as before, but its lock output rose only at
  cycle 270, against 142 on the schematic (whole CI run of commit 0455823). The run ends
  at cycle 300, before the lock output can be high for 60 cycles. The final error was
  1.01 ps and the worst over the last 60 cycles 1.72 ps.
- The ten-cycle transistor run passed its count, period, gain and fall rules, but placed
  its first error at 14.24 ps, 0.76 ps outside the window of 20 plus or minus 5 ps.

Typ and fast locked, at 18.19 and 19.26 ps of first error.

2. What is known
================

After the gear shift the settling run's error sat near -3.5 ps for about 60 cycles and
crossed zero only at cycle 140, then stayed 0.6 to 1.9 ps late. The lock detector needs a
64-cycle window whose early and late decisions balance within its tolerance, and the
windows ending at cycles 142 and 206 did not. On the extraction at slow the model bench
gives a band step of 4476 ps (failure note band-step-extracted), a warm band of 6 and a
fine gain of -0.577 MHz a unit, against 3177 ps, band 9 and -0.574 MHz on the schematic.
The placement's first error fell by 3.9 ps against the schematic run of commit 0455823
(18.17 ps), which is more than the 1.5 ps overshoot listed as loop_placement_margin. Which
of these moves the slow settling run has not been found.

3. Cause
========

A cycle record of the slow settling run with the captured decision added showed every
decision early from the gear shift at cycle 78 to cycle 142 while the error held near
-3.5 ps, and the fine code steady at 26. Gear 1's limit cycle, some 10 cycles long at
about 1.8 ps a cycle, had left the phase 3.5 to 5 ps from the balance point at the shift.
At KP_TRACK (1/16 unit) the phase moves about 0.1 ps a cycle, and Ki (1/512 unit) built up
0.13 units of integral over the 64 one-sided cycles, so the phase then overshot to about
+1 ps and the next window held 23 early decisions against 41 late, outside the tolerance
of 16. The extraction matters only through the warm integral (25.92 at band 6, against
another fine-code position at band 9 on the schematic): model warm starts over one fine
unit of positions, first errors of 20 to 40 ps and DCO offsets of up to 0.1 MHz raised lock
as late as 321 cycles after the first feedback edge, on the schematic's tables too
(lesca_ctrl datasheet, section 7.1).

4. Fix
======

The tracking gear enters at half of KP_GEAR1 and halves its gain every 32 updates down to
KP_TRACK (commit f6c59d2). Over the same 432 model warm starts the worst lock rise is 162
cycles after the first feedback edge. The settling deck of the failed slow run, rerun by
hand with the new logic and the same fit, shifted gear at cycle 77 and locked at cycle 141.
Two logic bench cases at such positions fail without the entry (branch patch
gear_no_entry).

The transistor run's first error at slow had a cause of its own, the detector's pull taken
at the wrong offset, which is given with its fix in the failure note on the placed edge at
the first edge's offset. With the edge placed at 20.19 ps the slow run then failed its gain
rule at 1.12 ps a unit against 1.80 expected. Most intervals hold code 24 in one half of the
reference cycle and 25 in the other, and the cycle record wrote the mean of the halves as a
whole unit, so the fit saw 24 where the loop held 24.5. The record now keeps the halves
(commit be89cce), and the same run's record gives 1.76 ps a unit. A test writes and reads a
record of half codes, and the truncated record fails its gain rule.

5. Status
=========

Mended at commit be89cce with the placement of commit c7ffa10. The loop bench at slow on
commit 20160b0, before the placement and record changes, gave a settling run that shifted
gear at cycle 78 and locked at cycle 142 (settle_locked 1), with the transistor run's first
error still at 12.93 ps. In the whole CI run of commit 3cf8045 the slow corner locked: the
settling run at cycle 142 and the transistor run with a first error of 20.24 ps and a gain of
1.91 ps a unit (lesca_dco datasheet, section 6.4). The same run missed the fall rule at fast,
which is listed as loop_fast_fall.
