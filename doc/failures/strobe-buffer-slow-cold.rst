.. ==========================================================================
.. strobe-buffer-slow-cold.rst  strobe buffer stuck at slow and cold
.. ==========================================================================

=====================================
Strobe buffer stuck at slow and cold
=====================================

1. Symptom
==========

At the slow process with 1.14 V and -40 C, the strobe outputs of the first lesca_cml2cmos
stayed below 0.5 V with a 1.8 GHz input, while the divider itself was running. Making the
inverters larger did not help, and a second AC-coupled stage made it worse.

2. Cause
========

At that crossing the inverters run with almost no overdrive around their switching point,
so the first stage had a gain of about 1.3 at 1.8 GHz on the 0.45 V swing it received. Each
later stage drifted the mean of its output away from the next switching point until one
stage stopped toggling.

3. Fix
======

The single-ended divider swing was raised to about 0.5 V at typical by longer load resistors, the
first inverter was made three times stronger with a coupling capacitor of 150 fF, and the
second inverter was given a P/N ratio of 3 so that the duty cycle stays near 50%. The
buffer now toggles rail to rail at that crossing from 2.9 to 3.6 GHz.
