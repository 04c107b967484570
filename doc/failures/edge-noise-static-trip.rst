.. ==========================================================================
.. edge-noise-static-trip.rst  edge noise overstated at a static trip point
.. ==========================================================================

=============================================
Edge noise overstated at a static trip point
=============================================

1. Symptom
==========

The first edge noise runs gave 0.71 ps rms for lesca_refbuf and 0.94 ps for lesca_bbpd,
each alone near the whole 1.5 ps jitter row, and 0.14 ps for the output stage of
lesca_div16. The reference buffer's output noise was 17 mV rms and the detector's
input-referred noise 20 mV rms.

2. Cause
========

Each block was held by its input at the DC point where its output sits at VDD/2, and the
output noise of ``.noise`` was integrated from 1 MHz to 100 GHz. At that point every stage
of a buffer sits at its own trip point at once, so the first stage's noise is multiplied by
the full static gain of the second and gathered over the nanoseconds of the output node's
time constant. An edge passes through the high-gain region in about 50 ps. The sampler
was worse, because with CK high and D balanced its regenerative pair sits at a metastable
point whose gain from D hardly depends on the input pair.

3. Fix
======

The output (or, in the sampler, the drains of the input pair) is now held by a voltage
source, the input is swept until the held current balances, and the input-referred noise
density is integrated only up to 1 / (2 t_r), t_r being the rise time of the output edge.
The rms voltage is divided by the slope of the input edge. The same runs then give 51 fs
for the reference buffer, 44 fs for the divider's output stage and 71 fs for the detector
at typical. ``tests/test_noise.py`` checks the jitter arithmetic, and the method is given
in the noise and spur datasheet section.
