.. ==========================================================================
.. lesca_cml2cmos.rst  CML to CMOS strobe buffer datasheet
.. ==========================================================================

==========================================
lesca_cml2cmos, CML to CMOS strobe buffer
==========================================

1. Design
=========

lesca_cml2cmos turns one CML output of lesca_div2 into a rail-to-rail strobe. INP is
coupled through a 150 fF cap_cmim into an inverter whose input is biased at its own
switching point by an rppd of about 8 kohm from its output. Three more inverters, each
about three times larger than the one before, drive the strobe load. The chain has four
inversions, so OUT rises when INP rises.

The AC coupling removes the first inverter's own offset and the common mode of the
divider output, which moves with the corner. INN is not used
inside. Each divider output is the INP of exactly one of the four buffers (STB0 from IP,
STB90 from QP, STB180 from IN, STB270 from QN), so the four divider nodes carry equal
loads. The P/N ratio of 3 in the second inverter sets its switching point above that of
the first and brings the duty cycle to 50% at typical.

The bias settles with a time constant of about 1.2 ns after the clock starts. A
measurement of phase must wait about 8 ns.

2. Ports
========

The ports are those of the architecture, in this order.

.. table:: Ports of lesca_cml2cmos

   =====  =====  ==========================================================
   Port   Dir    Meaning
   =====  =====  ==========================================================
   INP    in     CML input, AC-coupled
   INN    in     Complement of INP, not connected inside
   OUT    out    Strobe, rail to rail, in phase with INP
   VDD    in     Supply
   VSS    in     Ground
   =====  =====  ==========================================================

3. Sizes
========

The devices are listed below. All lengths are the kit's minimum of 0.13 um.

.. table:: Devices of lesca_cml2cmos

   ===============  ====================  ==================================================
   Devices          Size                  Reason
   ===============  ====================  ==================================================
   XCIN             cap_cmim 10 x 10 um   150 fF against about 25 fF at gate1
   XRFB             rppd 0.5/15 um        About 8 kohm, bias settles within 2 ns
   XMN1, XMP1       3/0.13, 7.5/0.13 um   Self-biased first stage, switching point 0.62 V
   XMN2, XMP2       2/0.13, 6/0.13 um     P/N of 3 for a 50% duty cycle
   XMN3, XMP3       4/0.13, 10/0.13 um    Fanout near 3 (tables/inverter_delay.csv)
   XMN4, XMP4       8/0.13, 20/0.13 um    Drives 145 fF of strobe load
   ===============  ====================  ==================================================

4. Results
==========

All figures come from the schematic with the kit's junction areas and the estimated wire
loads, in the quad bench (benches/quad.py). The bench drives lesca_div2 from a 3.2 GHz
differential sine of 0.35 V peak about VDD behind 150 ohm a side, biases it from
lesca_bias, and loads every strobe with 100 fF of PHY clock input and 45 fF that stands for
the clock input of lesca_div16 (on STB0) or its dummy (on the three other phases). Both are
cap_cmim. The 45 fF is the effective capacitance of the clock input of lesca_div16, taken
in a standalone run at typical as the charge it drew on each edge of an ideal 1.6 GHz clock with 40 ps
edges, divided by the supply. It includes the cell's 24 um of clocked gate width and its
10 fF wire estimate.

The bench measures over eight 1.6 GHz cycles after 8 ns. error_deg is the worst deviation
of the four rising-edge spacings (STB0 to STB90 to STB180 to STB270 to STB0) from 90 deg,
with each spacing averaged over the cycles. duty_worst_pct is the duty cycle farthest from
50%. Both are taken at half the supply.

The results without mismatch are given below. The power covers lesca_div2 and the four
buffers, and the buffers' share comes from their separate supply in the same run.

.. table:: Quad bench without mismatch

   ===========================================  ======  ======  ======
   Figure                                       typ     slow    fast
   ===========================================  ======  ======  ======
   error_deg                                    0.017   0.042   0.008
   duty_worst_pct                               50.1    50.9    50.1
   power_mw (lesca_div2 and four buffers)       6.53    5.57    7.70
   Power of the four buffers, mW                3.17    2.88    3.50
   Delay from IP crossing to STB0 rising, ps    193     288     130
   ngspice CPU a run, s                         9.0     9.6     10.2
   ===========================================  ======  ======  ======

They were run with ``signoff sim signoff/lesca.toml quad --corner typ --samples 0`` (and
slow, fast). The buffers' budget is 6.5 mW at typical with their loads, and the typical
figure of 3.17 mW is within it.

With mismatch, the bench was run for three samples at each corner with ``signoff sim
signoff/lesca.toml quad --corner typ --samples 3`` (and slow, fast). The results are given
below against the specification's limit of 2 deg, which every one of 30 samples must meet.

.. table:: Quad bench with mismatch, error_deg of each sample

   ========  ========  ========  ========
   Corner    Sample 1  Sample 2  Sample 3
   ========  ========  ========  ========
   typ       5.47      4.53      1.54
   slow      6.51      5.91      2.50
   fast      4.41      3.23      1.26
   ========  ========  ========  ========

The quadrature row is missed. The error comes from the spread of the buffer delays. In a
standalone run with eight buffers on one ideal CML source (typical, mismatch seeds 1 to 3), the
standard deviation of the buffer delay was 3.7 ps, or 2.1 deg, against 0.24 to 0.85 deg of
worst spacing error from lesca_div2 and lesca_bias alone (see the lesca_div2 datasheet).
With the mismatch switched on for one inverter at a time (seed 1), the four inverters gave
2.1, 2.3, 0.8 and 1.4 ps in order. Setting the kit's length mismatch
(sg13g2_lv_nmos_dl_mm and sg13g2_lv_pmos_dl_mm, 2 nm one sigma for each instance, whatever
its width) to zero cut the output inverter's share from 1.4 ps to 0.2 ps and the whole
spread from 3.8 ps to 2.5 ps. The output inverter's spread (1.4 ps of a 61 ps delay) is
therefore set by a length mismatch that does not shrink with width, and twice the widths
gave little (3.6 ps against 4.3 ps on an earlier cut).

5. Open items
=============

The quadrature row (at most 2 deg under mismatch, 30 samples) is not met by this cut and
needs a change of approach. A retiming of the strobes by the 3.2 GHz clock, a coupling
between the four phases (which needs ports beyond INP, INN and OUT), or a trim would
each remove the delay spread of the buffer chain from the phase. Drawing each inverter as
several separate finger instances also averages the per-instance length mismatch, at the
cost of devices in the loop simulation.

No layout exists, so every figure is from the schematic. The clock input of lesca_div16 is
an estimated capacitance here because that cell is not in the bench's cell list.
