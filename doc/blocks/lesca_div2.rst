.. ==========================================================================
.. lesca_div2.rst  CML divide-by-2 datasheet
.. ==========================================================================

===============================
lesca_div2, CML divide-by-2
===============================

1. Design
=========

lesca_div2 is a master-slave ring of two CML latches clocked by the DCO's differential
3.2 GHz output. The master drives I (IP, IN) and takes the inverted output of the slave,
and the slave drives Q (QP, QN), which follows I half a clock period later, or 90 deg at
1.6 GHz. Each latch has a track pair, a cross-coupled hold pair, a clock pair that steers
the tail current between them, and two rppd loads of about 500 ohm.

The DCO swings about VDD because the coil's center tap is at VDD. That common mode would
leave no headroom under the latch pairs, so each clock input is coupled through a cap_cmim
and re-biased through rppd to an internal node ckcm at about 0.78 V. The 100 uA sink of
lesca_bias on IDIV flows through a diode-connected PMOS from VDD. A PMOS mirror copies it
into an rppd and an NMOS diode in series. The NMOS diode sets the two tails at ten times
its current, and the top of the resistor is ckcm, which keeps the clock bias 0.33 V above
the tail gate at every corner.

The ring has a balanced operating point that a simulation without noise or mismatch keeps
for ever. Every deck with lesca_div2 must therefore start its outputs from a small
differential offset, for example ``.ic v(ip)={vdd-0.2} v(in)={vdd-0.4}``.

2. Ports
========

The ports are those of the architecture, in this order.

.. table:: Ports of lesca_div2

   =====  =====  ==========================================================
   Port   Dir    Meaning
   =====  =====  ==========================================================
   CKP    in     DCO output, common mode near VDD, AC-coupled inside
   CKN    in     Complement of CKP
   IP     out    I, master latch output, CML
   IN     out    Complement of IP
   QP     out    Q, slave latch output, 90 deg after IP
   QN     out    Complement of QP
   IDIV   in     Bias current, 100 uA sunk by lesca_bias
   VDD    pwr    Supply
   VSS    pwr    Ground
   =====  =====  ==========================================================

3. Sizes
========

The devices are listed below. Lengths of 0.13 um are the kit's minimum. The gm/ID values
are read from tables/nmos_gmid.csv and tables/pmos_gmid.csv at the device's current
density.

.. table:: Devices of lesca_div2

   =================  ======================  ===========================================
   Devices            Size                    Reason
   =================  ======================  ===========================================
   XMPD, XMPM         PMOS 16/0.5 um          Diode on IDIV and its 1:1 copy, gm/ID 7.1
   XRCM               rppd 0.5/6.5 um         About 3.5 kohm, sets ckcm 0.33 V above nbias
   XMND               NMOS 8/0.5 um           Tail reference, gm/ID 9 at 12.5 uA/um
   XCCP, XCCN         cap_cmim 8 x 8 um       96 fF, passes 0.8 of the clock swing
   XRBP, XRBN         rppd 0.5/20 um          About 10 kohm, high-pass corner near 160 MHz
   XRMP, XRMN, ...    rppd 2/3.6 um           About 500 ohm loads, 0.5 V swing
   XM1, XM2, ...      NMOS 16/0.13 um         Track pairs, gm/ID 8 at 40 uA/um
   XM3, XM4, ...      NMOS 24/0.13 um         Hold pairs, loop gain near 3
   XM5, XM6, ...      NMOS 16/0.13 um         Clock pairs
   XM7, XS7           NMOS 80/0.5 um          Tails, 10 x XMND, 1.3 mA each in operation
   =================  ======================  ===========================================

Each transistor is drawn as one instance, so the kit draws its length and width mismatch
once for each device, as the lesca_cml2cmos datasheet (section 1) describes.

4. Results
==========

All figures come from the schematic with the kit's junction areas and the estimated wire
loads. They were made by the quad bench, which drives the divider from a 3.2 GHz
differential sine of 0.35 V peak about VDD behind 150 ohm on each side and biases it from
lesca_bias. The figures of this section were made with the first cut of the strobe path,
four single-ended buffers on a supply of their own, unless the text names the
differential strobe path of the lesca_cml2cmos datasheet. Every run of this section used
the quad bench's earlier time step of 2 ps, which is now 8 ps.

.. table:: Results at the three corners, without mismatch

   ===========================================  ======  ======  ======
   Figure                                       typ     slow    fast
   ===========================================  ======  ======  ======
   Power of lesca_div2, mW                      3.37    2.69    4.20
   Single-ended output swing, V peak-to-peak    0.51    0.45    0.56
   Delay from CKP crossing to STB0 rising, ps   247     347     179
   ===========================================  ======  ======  ======

They were run with ``signoff sim signoff/lesca.toml quad --corner typ --samples 0`` (and
slow, fast). The delay is the sum of two measured parts, from the rising crossing of CKP
and CKN at the pins to the rising crossing of IP and IN, and from there to STB0 at half
the supply. The power budget of the divider is 3.6 mW at typical.

The clock input capacitance that the divider presents to the DCO was taken from a standalone run of a
copy of the typical quad deck, as the fundamental of the current drawn from each clock
source over 16 clock cycles. Each pin presents 39 fF in parallel with 17 kohm to the differential ground, or
20 fF and 34 kohm across CKP and CKN. A small-signal AC analysis at the balanced operating
point gives 41 fF a pin.

The divider was run over the DCO's range with a reduced clock swing of 0.3 V peak, at the
three corners and at two of the four corner crossings (slow process cold, fast process
hot at low supply). It divided in every run. The quadrature error of the whole bench
without mismatch is given below for each run.

.. table:: Division from 2.9 to 3.6 GHz with a 0.3 V peak clock, error_deg

   =========================================  ===========  ===========
   Corner                                     2.9 GHz      3.6 GHz
   =========================================  ===========  ===========
   typ                                        0.025        0.021
   slow                                       0.047        0.041
   fast                                       0.010        0.009
   slow, 1.14 V, -40 C                        0.071        0.070
   fast, 1.14 V, 125 C                        0.009        0.008
   =========================================  ===========  ===========

The runs were made with ``signoff sim signoff/lesca.toml quad --corner typ,slow,fast
--samples 0 --at fclk=2.9e9,3.6e9 --at swing=0.3``, and for the crossings with
``--corner slow --at temp=-40`` and ``--corner fast --at vdd=1.14 --at temp=125``.

The quadrature error under mismatch is reported in the lesca_cml2cmos datasheet. With the
first cut of the strobe path, in standalone runs of the typical quad deck with mismatch
seeds 1 to 4 and the buffers' mismatch switched off (mm_ok=0 on their devices), lesca_div2
with lesca_bias gave 0.57, 0.28, 0.85 and 0.24 deg. With the differential strobe path the
same kind of run gave 0.17 to 1.44 deg over seeds 1 to 6, about half of the whole error,
mostly as a skew between I and Q.

Those shares were taken while every finger of lesca_cml2cmos was a separate instance. On the
netlist with one instance a device, the divider with lesca_bias gives an RMS of 0.71, 0.59
and 0.75 deg and a worst case of 2.11, 1.82 and 1.83 deg over 30 samples at typ, slow and
fast, with the buffers' mismatch switched off. That is 19, 14 and 29% of the variance of the
whole strobe path, whose table is in the lesca_cml2cmos datasheet (section 4). Almost all of
it is a delay of Q against I, the same on rising and falling edges.

Within the divider the mismatch was switched on in one group of devices at a time, at
typical over samples 1 to 20, with lesca_bias keeping its mismatch and the buffers' switched
off, in the copies of the quad bench's deck described in the lesca_cml2cmos datasheet. The
results are given below.

.. table:: Groups of divider devices, typical, 20 samples, deg (schematic)

   ================================================  =====  =====
   Devices with mismatch                             RMS    Worst
   ================================================  =====  =====
   Every device of lesca_div2                        0.77   2.11
   Clock pairs (XM5, XM6, XS5, XS6)                  0.62   1.56
   Track pairs (XM1, XM2, XS1, XS2)                  0.16   0.54
   Hold pairs (XM3, XM4, XS3, XS4)                   0.12   0.33
   Bias, loads and clock coupling                    0.26   0.94
   ================================================  =====  =====

The clock pairs hold about two thirds of the divider's variance.

At the slow and cold crossing (slow, 1.14 V, -40 C) sample 23 of the quad bench gave 45.8
deg, with duty cycles of 68 and 42% on STB0 and STB180 (block benches at the corner
crossings, section 3.6). In the same copies at that crossing, the mismatch of lesca_div2 and
lesca_bias alone gives 20.5 deg and that of the buffers alone 5.8 deg. Within the divider,
the bias devices alone (XMPD, XMPM, XRCM, XMND, XM7, XS7) give 26.0 deg, the PMOS mirror
alone 4.6 deg, and the clock pairs alone 1.9 deg. The mismatch of lesca_bias lowers the
divider's power in that sample from 2.52 to 1.99 mW, so the tails run about 20% below their
nominal current. This points to a divider bias with little margin at that crossing, where
a small shift of the clock bias against the tail gate upsets the latches, but the cause was
not examined further (failure note on the divide-by-2 bias at slow and cold).

With the differential strobe path on one shared supply, the divider takes 3.36 mW at
typical, 2.67 mW at slow and 4.19 mW at fast, in ``signoff sim signoff/lesca.toml quad
--corner typ --samples 0`` (and slow, fast).

5. Attempts on the quadrature row
=================================

The clock pairs were made larger, at the same tail current, in two versions run in the
copies of the quad bench's deck at typical over samples 1 to 20, with the buffers'
mismatch off. The results are given below against the present sizes.

.. table:: Larger clock pairs, typical, 20 samples (schematic)

   ============================================  =====  =====  ==========  ===========
   Clock pairs                                   RMS    Worst  lesca_div2  No mismatch
                                                 (deg)  (deg)  (mW)        (deg)
   ============================================  =====  =====  ==========  ===========
   16/0.13 um, coupling 8 x 8 um (present)       0.77   2.11   3.37        0.104
   32/0.13 um, coupling 8 x 8 um                 0.92   2.49   3.66        0.236
   32/0.26 um, coupling 12 x 12 um               0.80   2.38   3.73        0.467
   ============================================  =====  =====  ==========  ===========

With only the clock pairs' mismatch switched on, the three sizes give 0.62, 0.62 and 0.46
deg RMS, less of a gain than the square root of their areas would give, and the larger
pairs add an error of their own without mismatch. Neither version lowered the divider's
share, and both exceed its budget of 3.6 mW at typical, so the present sizes are kept. The larger pairs also load the clock more, which
would move the DCO's bands. Their input capacitance was not measured because the sizes
were not kept. The divider's netlist is unchanged, so its load on the DCO is that of
section 4.

6. Open items
=============

The divider alone gives a worst case of 2.11 deg at typical, above the quadrature row, so
its matching must improve for that row to be met, and larger clock pairs did not do it. At
the slow and cold crossing one sample in 30 comes close to failing through the divider's
bias (section 4).

No layout exists, so every figure is from the schematic. The figures of sections 4 and 5
were made with a sine source in place of the DCO. The dco, startup, stress and div16
benches load lesca_dco with lesca_div2 itself, so its input capacitance is in their tuning
and start-up figures.
