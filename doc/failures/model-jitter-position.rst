.. ==========================================================================
.. model-jitter-position.rst  jitter taken at one fine-code position
.. ==========================================================================

======================================
Jitter taken at one fine-code position
======================================

1. Symptom
==========

The model bench ran its jitter at the warm integral of the corner alone. The whole CI run
of commit ca241f2 printed 0.597 ps at typ and 0.662 ps at fast, while that of commit
6a35053, whose warm integrals lay about 0.2 unit lower, printed 1.036 ps at fast (design
review finding DR-37).

2. Cause
========

The loop balances where the fine integral puts the DCO on 3.2 GHz, and the fraction of that
integral sets the pattern of the first-order modulator with its one LSB of dither. Near some
fractions the pattern is slow enough that the bang-bang loop cannot remove it. Temperature
and ageing move the integral through every fraction in operation, so one position says
little about the worst case.

3. Fix
======

The jitter row now takes the worst of 16 warm runs whose balance lies at the whole unit
below the warm integral and at 1/16 unit steps above it. Each run moves the model's table
by the target offset that puts 3.2 GHz at its position on the warm band's chord. Every
position is printed, and the runs by source and the noiseless run are made at the worst
one. The modulator and the logic are not changed, so the pattern itself remains.

At typ the positions gave 0.577 to 1.017 ps, the worst at a whole unit (integral 42.0),
against 0.597 ps from the single run of commit 291f181, which balanced at integral 41.23
(model, parameters from the schematic, signoff sim at typ on commit 8ca7c5e).
