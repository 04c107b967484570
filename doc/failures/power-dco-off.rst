.. ==========================================================================
.. power-dco-off.rst  power measured before the DCO ran
.. ==========================================================================

=================================
Power measured before the DCO ran
=================================

1. Symptom
==========

Design review finding DR-38 reports that the power bench printed 14.7 mW at typical
(schematic), with 0.67 mW for the DCO, where the 4.61 mA tail of the startup bench alone
draws about 5.5 mW at 1.2 V. In its averaging window (101 to 201 ns) the feedback rose every
7.12 ns, 140 MHz, against the 10 ns of the reference.

2. Cause
========

The power deck was built from the whole-loop deck, which runs the 100 MHz reference from
1 ns and starts the logic from reset. lesca_ctrl turns the bias and the DCO off at reset
and enables them only after its register writes, and its DCO wait of two reference cycles
released the divider at 116 ns in that run. The tank had not reached its swing in the window, and the
divider chain gave a feedback that was not locked to the reference. The bench averaged
over fixed times and never looked at the feedback, so nothing stopped it.

3. Fix
======

The power run is now the loop bench's transistor run with one supply path a block. It takes
the same band search, balance point, register writes on the fast start reference and
placement of the reference inside the run, with a DCO wait of 100 ns in place of 160 ns,
since the power needs only the tail settled after its boost. The power is averaged over the
four feedback periods that follow the placed edge. The bench counts the DCO cycles in each
of them and stops with an error unless every period holds 32 and lies within one band step
(60.6 ps) of 10 ns. Known-answer tests cover a window in lock, a feedback at 140 MHz, 31
and 33 DCO cycles in a period, and a short, garbled or missing record.

In bench power at commit 8d67959 (typical, schematic) the DCO draws 5.953 mW, every window
period holds 32 DCO cycles within 3.2 ps of 10 ns, and the total is 18.607 mW.
