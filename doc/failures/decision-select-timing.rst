.. ==========================================================================
.. decision-select-timing.rst  decision moved into the adders by synthesis
.. ==========================================================================

=========================================
Decision moved into the adders by synthesis
=========================================

1. Symptom
==========

``make logic-timing`` at the slow library with the 5% derate gave a worst setup slack of
-0.186 ns on the full-cycle path from the integral through the averaging adder back to the
integral. With the mean taken from the flops of the sum, the worst path became the
half-cycle path from the falling-edge flop pd_filter into the averaging sum (-0.049 ns),
and -0.947 ns once the selects were separate modules, which read_slang flattened. Kept
whole, the selects left the full-cycle path from the integral into the sum at -0.094 ns.

2. Cause
========

read_slang flattens the design, and abc shared one adder between the early and the late sum,
moving the decision's multiplexer in front of it. The decision then crossed a 20-bit carry
chain in half a cycle. The averaging term was also formed with its own clamp ahead of the
sum adder, so two carry chains and a compare ran in series in one cycle.

3. Fix
======

Every decision select is a lesca_select instance with keep_hierarchy, and the timing, reset
and power flows read the RTL with read_slang --keep-hierarchy, so the multiplexer stays the
last gate before the flops. The averaging sum is a signed three-input sum with no clamp on
its terms, the shift takes its mean from the sum's flops, and only the mean is clamped.
The worst setup slack is now +1.631 ns at slow and +3.567 ns at fast.
