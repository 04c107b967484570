.. ==========================================================================
.. ki-shift-gear1-overshoot.rst  tracking gain change that overshot gear 1
.. ==========================================================================

======================================
Gear 1 overshoot from a shared Ki shift
======================================

1. Symptom
==========

With KP_TRACK at 12 LSB and the Ki shift at 3 at reset, the ten-cycle transistor run of
the loop bench at fast (signoff sim on the working tree of commit 33652a5, schematic with
the extracted core) overshot from +19.49 ps to -12.27 ps by cycle 10. Its error fell by
7.22 ps against the 9.74 ps that the fall rule needs, so loop.locked was 0 at fast and the
rows lock_typical and lock_corners were missed there. Typ and slow passed.

2. Cause
========

The shift was lowered from 5 to 3 so that Ki, which is Kp shifted right, stays one LSB at
a tracking Kp of 12. The shift is shared by every gear, so gear 1's Ki rose from 16 to 64
LSB and gear 0's from 64 to 256. Over the ten cycles, which run in gear 1, the integral
then moved a quarter of a unit more and carried the phase past the balance point. The
model's cold starts and the logic bench did not show it, since their lock rules are
looser than the transistor run's fall rule.

3. Fix
======

The shift stays at 5 and the filter holds Ki at one LSB for any nonzero Kp (lesca_pi,
ki_next). The tracking gear keeps Kp 12 and Ki 1, as in the trial, and gears 0 and 1 keep
Ki 64 and 16. The transistor run at fast on commit a8adaab fell by 13.60 ps and locked at
every corner. The deliberate test bug pi_no_ki_floor removes the floor, and eight drift
cases of the logic bench and five tb_loop cases fail under it (lesca_ctrl datasheet,
section 7.2).
