.. ==========================================================================
.. loop-warm-codes.rst  transistor loop drifts away from a warm start
.. ==========================================================================

=============================================
Transistor loop drifts away from a warm start
=============================================

1. Symptom
==========

The whole transistor loop at typical (band 15, integral 16.3) started 22.8 ps late,
crossed zero in gear 1, and was running early by 0.6 ps a cycle at the gear shift
(cycle 42). In the tracking gear the fine code rose from 17 to 18 and the drift slowed to
0.3 ps a cycle, but the error reached -125 ps by cycle 200 and the lock output never rose.

2. Cause
========

Three effects add up to a frequency error of about 1.2 MHz (1.9 units) that gear 1 cannot
remove in its 32 cycles and the tracking gear removes at 1/512 unit a cycle:

- The DCO's frequency settles with a time constant near 20 ns after a start or a code
  step, together with its swing (0.871 V falling to 0.843 V). At band 15 and code 18 it
  rose by 2.2 MHz between 2 ns and 60 ns. The integral of the run came from a 25 ns run of
  lesca_pll at fixed codes, read from 3 ns on, so it read the DCO low. The 3 ns runs of
  the loop bench read it lower still.
- lesca_loop_cosim drives the reset codes (band 16, fine 32) until the warm start takes
  effect, and lesca_ctrl sends the warm integral to the fine bank only when the filter
  starts, in the cycle of the divider's release. The fine code therefore steps by 16 units
  at the release, and the DCO settles from that step during gear 1.
- The DCO in the closed loop ran about 0.6 MHz faster than the same codes held at DC,
  settled. The cause was not found. Trap integration lowers the frequency of an LC tank
  by about (w h)^2 / 12 (0.13%, 4.2 MHz, at a 6.25 ps step), so the simulated frequency
  depends on the time steps. The mean steps of the loop run (5.0 ps) and of an 80 ns
  fixed-code run (5.1 ps) differ by too little to explain more than about 0.1 MHz.

3. Fix
======

In the loop bench, a 60 ns run at the nearest code, read over its last 20 ns, now corrects
the integral from the short runs. This change has not yet been run in a whole loop.

The logic should drive the warm band and the thermometer code of the warm integral from
reset on, as it does the enables, so that the DCO starts at the codes it keeps. The probe
run of the bench could then read the loop's own DCO frequency at the warm code from STB0
before the release, under the loop's own time steps, and correct the integral with it. With the
stand-in DCO, whose integral is exact, the same logic pulled the 30 ps start in during
gear 1 (see the swap record).
