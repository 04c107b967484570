.. ==========================================================================
.. loop-tail-gate-target.rst  DCO reads on the wrong tail gate voltage
.. ==========================================================================

========================================
DCO reads on the wrong tail gate voltage
========================================

1. Symptom
==========

After the tail's 124 kHz gate filter was merged, the loop bench's ten-cycle transistor run
at typical (band 14, integral 41.457, schematic) placed its first error at 10.1 ps against
20 ps, and the error ran from +10 to -12 ps and stayed there, so the fall rule failed and
locked was 0. The tank's zero crossings in that run put the DCO about 1.1 MHz above the
settled read at the warm code from 80 to 220 ns after the enable, still falling.

2. Cause
========

Two causes were found in standalone runs at typical (lesca_pll at band 14 and fine 41,
the DCO enabled by a step on DCO_EN with the bias already on, 400 ns, schematic).

The DCO had not settled when the loop started. The bench stretched the DCO wait to 80 ns,
which is where the tail's boost ends. The frequency was 0.6 MHz above its final value at
80 ns, 0.22 MHz at 120 ns and within 0.03 MHz from 160 ns on.

The reads were taken on the wrong tail gate voltage. In the product the one-shot closes
the bypass across the gate filter after the enable, so the gate settles on the mean of the
tail diode under oscillation, 0.5666 V at typical. The bench's reference run of 40 ns
starts from its DC point with the bypass open, and behind the 1.3 us filter its gate stays
near the DC diode voltage, 0.5691 V. The reads took that gate as their target. The tank
moves about 0.3 MHz a millivolt of tail gate, so every read was about 0.7 MHz low, and the
warm integral was about one unit low. The standalone run settled at 3.20098 GHz at fine
41, where the old reads put 3.20029 GHz.

3. Fix
======

The reads now land the tail gate on the tail diode's mean in the 40 ns run, which is where
the bypass puts it (band 14, fine 41 then read 3.20082 GHz against 3.20098 GHz from the
enable). The bench's DCO wait is 160 ns. The reference is placed from the DCO period
measured over the 64 tank cycles before the first feedback edge, and the model's replay
starts from the frequency measured there. The figure settled_read_error_mhz of the loop
bench compared the short read with the 40 ns run, whose gate is no longer the target, so
it is replaced by settled_gate_offset_mv, the 40 ns run's gate less the diode's mean.
The dco bench still holds its gate at the value of its own 40 ns run, and is listed.
