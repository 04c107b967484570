.. ==========================================================================
.. dsm-whole-unit-pattern.rst  modulator pattern at a whole fine unit
.. ==========================================================================

======================================
Modulator pattern at a whole fine unit
======================================

1. Symptom
==========

The model bench at typ on commit 1d77717 gave 1.021 ps of jitter where the integral's
fraction is zero, against 0.578 to 0.631 ps at the 15 other positions, so the stretch row of
1.0 ps was missed (design review finding DR-37). Slow and fast gave 0.916 and 1.091 ps there.
The noiseless run at that position gave 0.964 ps.

2. Cause
========

With a whole-unit target and a code held for a whole reference cycle, every code sequence
puts the feedback edge on a grid of one unit times the reference period, 1.95 ps at typ. The
proportional steps (0.0625 unit) go into the residue and reach the bank only as whole-unit
carries, so the time error jumps between two grid points about 2 ps apart and stays on each
for several cycles. The noiseless record shows a square wave of +0.1 and -1.9 ps with a
period of 14 cycles. Dither cannot move the grid, so a stronger dither and a second-order
modulator at the reference rate both left the worst position near 1 ps.

3. Fix
======

The modulator now takes two first-order steps a reference cycle from the same level, the
first held from the rising edge and the second from the falling edge. A unit held for half a
cycle moves the edge by half a unit step, so the grid is halved. Both steps are summed before
the rising edge, and the falling edge takes a registered carry and the held integer part, so
the half-cycle paths hold no adder. Each fine bit is the XOR of a rising-edge and a
falling-edge flop, of which only one changes at an edge.

The attempts are listed in the model bench datasheet (section 6.2). With the fix the model
bench gave 0.442, 0.503 and 0.547 ps at the worst position at slow, typ and fast (model,
parameters from the schematic, commit 2930460), still at a whole unit, so the stretch row is
met at every corner.

4. Side effects
===============

The half steps can put a line at f_ref, which whole-cycle codes cannot. Its worst case, one
unit more in the same half of every cycle, is -53.9 dBc at typ, and the bench prints it
beside the reference spur. The logic gains 64 falling-edge flops, 7 held bits and a carry.
Its setup slack at slow with the 5% derate from ``make logic-timing`` is 1.472 ns against
1.550 ns before, and the worst path is still the decision path. That script leaves the
internal reset net unbuffered, and its recovery slack moves from -14.0 to -16.2 ns with the
added load.

The warm case of the behavioural loop in ``tests/logic/tb_loop.sv`` now locks at cycle 95,
within the 110 cycles of the transistor-run plan, where it locked at cycle 159 before.
