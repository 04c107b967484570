.. ==========================================================================
.. div2-bias-slow-cold.rst  divide-by-2 bias near its limit at slow and cold
.. ==========================================================================

=================================================
Divide-by-2 bias near its limit at slow and cold
=================================================

1. Symptom
==========

At the slow process with 1.14 V and -40 C, sample 23 of the quad bench's 30 gave a
quadrature error of 45.8 deg, against 6.4 deg for the next worst. STB0 ran at a duty cycle
of 68% and STB180 at 42%, while all four strobes kept the 1.6 GHz period.

2. Cause
========

The divider sets that sample. With only the mismatch of lesca_div2 and lesca_bias the error
is 20.5 deg, and with only that of the divider's bias devices (XMPD, XMPM, XRCM, XMND, XM7,
XS7) it is 26.0 deg. The mismatch of lesca_bias lowers the divider's power in that sample
from 2.52 to 1.99 mW, so its tails run about 20% below their nominal current. The clock
pairs alone give 1.9 deg. At that current a small shift of the clock bias against the tail
gate upsets the latches' balance. Which operating point runs out of margin has not been
found.

3. Fix
======

None yet. The case stays with the quadrature at slow and cold on the pending list, and the
figures are in the lesca_div2 datasheet (section 4).
