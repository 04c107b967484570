.. ==========================================================================
.. loop-settled-read.rst  DCO read on a swing that is still settling
.. ==========================================================================

==========================================
DCO read on a swing that is still settling
==========================================

1. Symptom
==========

The fixed-code DCO runs of the loop bench started from an 80 mV differential kick and
read the frequency from 1.2 to 3 ns. At typical, band 15 and fine 16, that read gave
3.19848 GHz, while the same run read 3.20048 GHz over its last 10 ns of 40 ns. The warm
integral and the fitted oscillator of the settling run inherited the 2 MHz error.

The first attempt started the tank on its settled peak (0.845 V differential about 1.186 V).
The swing reached 1.31 V in the first cycle and the first cycle read 3.170 GHz. With a
smaller step the swing settled within 2 ns, yet the read from 1.2 to 3 ns was still
1.3 MHz low, and the tail gate sat 5 mV above its settled mean.

2. Cause
========

An .ic holds the tank nodes during the operating point, so the coil carries the DC current
that the step drives through its 1.49 ohm halves. The tank therefore starts with about nine
times the energy of the voltage step alone.

The tail gate filter (10 kohm, 1 pF) is charged through the tail device's gate capacitance
when the oscillation starts, then returns to the mirror's voltage with a time constant near
20 ns. Swing and frequency follow it, about 1 MHz for 2.3 mV of tail gate at typical.

3. Fix
======

Each corner's settled swing is taken once from a 40 ns run at band 16 and fine 32. Every
later DCO run starts with a differential step of 0.106 times the settled amplitude about the
settled common mode, and with an .ic on the tail gate that lies below its settled mean by
the jump that the start couples onto it. Up to three short runs set that .ic until the
tail gate's mean is within 0.4 mV of the 40 ns run. Reads from 2 to 4.5 ns then agree with
the 40 ns run within 0.03 MHz at every corner (loop bench datasheet).
