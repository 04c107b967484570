.. ==========================================================================
.. warm-start-glitch.rst  fine code at 32 during a warm start
.. ==========================================================================

===================================
Fine code at 32 during a warm start
===================================

1. Symptom
==========

tests/logic/tb_warm.sv, run on the earlier RTL and wrapper, reported 28 failed checks. A
warm start written through the registers put fine code 32 on the bank for the first two
edges after the band change, although the warm integral was 49 units, and it set gear 1 and
raised dco_en on the first edge, so the bias and DCO waits never ran. Through the d_cosim
wrapper the band read the warm value from the first edge after reset, before any register
was written.

2. Cause
========

The sequencer loaded the band on the edge that took the warm start but issued the integral
load as a registered strobe, so the integral changed one edge later and the modulator
quantised the old integral in between. The warm start jumped straight into acquisition. The
wrapper hid both, because it forced the reset values until the internal reset released and
then the warm band, the warm fine code and both enables until gear 1 began.

3. Fix
======

The integral is loaded from WARM_INTEGRAL on the edge that takes the warm start, and the band
output passes through the same two flops as the fine code, so both reach the bank on the same
edge. The warm start enters the bias wait with the modulator running on the loaded integral,
then the DCO wait, and acquisition starts in gear 1 at the divider's release. The wrapper
writes WAITS, the warm band, the warm integral and CONTROL, and forces no output. Both cases
of tb_warm now pass (test_warm_start in tests/test_logic.py).
