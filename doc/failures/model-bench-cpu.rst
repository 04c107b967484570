.. ==========================================================================
.. model-bench-cpu.rst  model bench over its CPU budget
.. ==========================================================================

===============================
Model bench over its CPU budget
===============================

1. Symptom
==========

The model bench took 655, 609 and 674 CPU s at typ, slow and fast in the whole CI run of
commit ca241f2, and 699 s at typ on commit 291f181, against 6 CPU minutes a corner. A fault
on a model row reruns the bench at every corner, so it adds the same again to CI.

2. Cause
========

Every transistor run of lesca_pll costs about 3 CPU s a ns, most of it in the 128 rfmode
varactors of the fine bank. The runs that the model bench shares with the loop bench (the
band search on its settled swing, the balance point and detector, the divider, the code
steps and the start-up) take about 355 s at typ on their own, and the band search must stay
as it is, since the loop bench's transistor run depends on its warm integral. The noise
sources and the disturbance run took another 246 s.

3. Fix
======

The reads of bands 0 and 31 at both fine ends, which served only the tank fit away from
the target and its check, were dropped (about 70 s at typ), and the charge kicks of the
impulse sensitivity run were set two cycles apart in place of four (97 to 62 s). The 16
jitter positions added about 28 s. The figures of the rows moved as the model bench
datasheet, section 7, gives.

4. Status
=========

Not fixed. The typ run of commit 8ca7c5e took 725 CPU s on a machine shared with other
benches, where the unchanged balance and detector runs took 40% more than at commit
291f181. Meeting 360 s needs cheaper shared runs, which would change the loop bench's
parameters, or fewer devices in the fine bank.
