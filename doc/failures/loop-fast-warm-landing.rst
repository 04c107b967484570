.. ==========================================================================
.. loop-fast-warm-landing.rst  fast transistor run lost with a closer gate landing
.. ==========================================================================

=================================================
Fast transistor run lost with a closer gate landing
=================================================

1. Symptom
==========

A CPU cut of the loop bench changed the first .ic of the tail gate in the settled reads
from 8 mV to 1.5 mV below the tail diode's mean and the correction gain from 0.85 to 1.0,
so that the reads landed the gate within 0.01 mV of its target in one or two runs. In the
whole CI run of commit 6a35053 (clean clone, schematic) the ten-cycle transistor run at
fast then failed its fall rule and loop.locked was 0 at fast. Its warm integral was 42.72
against 42.90 in the CI run of 306afb6, its error went from +19.4 ps to -11.9 ps, and the
fall was 7.4 ps against the 9.7 ps that half of the predicted 19.4 ps needs. The typical
run passed with a fall of 9.9 ps against 8.4 ps needed, and the slow run passed.

2. Cause
========

The reads may land the gate anywhere within 0.4 mV of the diode's mean, which moves every
read by up to about 0.1 MHz and the warm integral by up to about 0.18 unit. The DCO of the
transistor run also runs above its reads: 0.26 MHz at fast before its first feedback edge,
and 0.37 to 0.42 MHz at typ and slow. From the change of error with the code, the run at
fast holds zero drift near code 43.4, so with the integral at 42.72 it started 0.68 unit
fast. Gear 1 first drives the error down at about 3.6 ps a cycle, and with two cycles of
decision latency it overshot the balance point by 12 ps. At 42.90 the same run stopped at
-5.7 ps.

A bias and tail run alone through the enable, with TAIL held, shows the gate 0.01 to 0.2 mV
below the diode at the end of the 160 ns DCO wait, which accounts for no more than 0.05
MHz at typ and fast. A read with lesca_div16 running in place of held in reset moved the
fast read by 14 kHz. The cause of the remaining offset between the reads and the DCO in the
closed loop is not found.

3. Fix
======

The landing constants of the reads are restored (8 mV and 0.85), so that the reads and the
warm codes are those of the earlier bench. The settled swing is still taken from the 12 to
18 ns window, whose diode mean agrees with the 30 to 40 ns window within 0.02 mV. The
dependence of the fast transistor run on the warm integral within the reads' own tolerance
is listed on signoff/pending (loop_warm_integral_margin) until the warm start matches the
DCO of the closed loop.

4. Later
========

Commit 20160b0 set the first .ic 1.6 mV below the diode's mean with a gain of 1.0 again, to
save CPU, and the whole CI run of commit 3cf8045 then failed the fast transistor run's fall
rule in the same way. The remaining offset between the reads and the closed loop was then
found: the reads from 2 ns sat inside the settling of the swing from its .ic, up to 0.22 MHz
low at fast (failure note on the DCO reads taken inside the swing's settling).
