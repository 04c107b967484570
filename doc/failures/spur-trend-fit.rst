.. ==========================================================================
.. spur-trend-fit.rst  settling trend fit that took part of the spur
.. ==========================================================================

=============================================
Settling trend fit that took part of the spur
=============================================

1. Symptom
==========

A known-answer test of the disturbance split, a 3 MHz deviation for 1 ns in every 10 ns
period on top of a slow drift and a 0.6 MHz step, read -53.0 dBc where the waveform itself
gives -50.5 dBc.

2. Cause
========

The DCO's swing is still settling in the disturbance run, and its slow frequency drift,
folded onto one period, would read as a spur. A quadratic trend and the fine unit's step
were therefore fitted to the whole three-period record and taken out. The pulse train is
not orthogonal to a quadratic over three periods, so the fit took part of it, and the
folded periods differed by a ramp that moved the component at the reference frequency.

3. Fix
======

The trend and the step are now fitted together with the first 16 harmonics of the
reference, and only the trend and the step are taken out. The same test reads -50.9 dBc,
and it holds the figure within 1 dB in ``tests/test_spur.py``.
