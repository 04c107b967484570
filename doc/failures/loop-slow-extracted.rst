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

3. Status
=========

Open. No change has been made for it, and the row fails CI as it must.
