.. ==========================================================================
.. bbpd-slow-cold-window.rst  detector runs cut short of the capture
.. ==========================================================================

======================================
Detector runs cut short of the capture
======================================

1. Symptom
==========

At slow process, 1.14 V and -40 C the bbpd bench stopped in its bisection. Run 15, about
12 fs from the balance point, had Q at 0.609 V and QB at 0.037 V at the end of its window,
1.2 ns after the reference source's edge (schematic, crossing slow_cold at commit 1d77717).
The detector bisection of the loop bench stopped the same way at its run 14, with Q at
-0.048 V and QB at 0.129 V (the bisection run alone with its old window at commit
dff5af9).

2. Cause
========

The window closed about 1.0 ns after CK rose, while the logic captures pd_early on the
falling edge of clk_ref, 5 ns after the rising edge. At slow and cold the sampler rests
with OD and ODB near 0.56 V, where both devices of each cross-coupled inverter are close to
threshold, so it regenerates slowly. The regeneration time constant taken from the decision
times at 1 and 0.01 ps is 97 ps there, against 38 ps at typical. Run 15, repeated alone
with its window stretched to 5 ns, reached the full level 1.07 ns after CK.

The short window also misread decisions. The latch starts from the late decision and keeps
it until the sampler fires, so a run that was still deciding when the window closed could
read as late. The old bisection read the run at an offset of 1.122 ps as late, which reads
early once the run lasts to the capture, so its bracket of 1.122 to 1.146 ps missed the
balance point of 1.118 ps.

3. Fix
======

The reference of the bbpd bench now falls 5 ns after it rises, and every run is judged at
the falling edge of CK. Q and QB must be within 10% of their rails there, and OD and ODB must
hold the same decision as CK starts to fall, so that a sampler which has not fired cannot
pass as the preset. The decision time to the full level is measured from the record and
held by its own row for a 0.01 ps input. The two detector bisections of the loop bench (with
lesca_div16 and with the fitted divider of the settling run) wait 5 ns for a decision.

The sampler was not resized. A 0.01 ps input reaches the full level 1149 ps after CK at the
slow, cold crossing, which leaves 3.85 ns of the capture. The bbpd bench at that crossing
closes its bracket to 0.76 fs with a balance point of 1.118 ps, and the loop bench's
bisection run alone there closes with every run decided.
