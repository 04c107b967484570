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

Those shares were taken while every finger of lesca_cml2cmos was a separate instance, and
were not run again. With each buffer device drawn as one instance, the quad bench gives
worst cases of 4.15, 4.61 and 3.81 deg over 30 samples at typ, slow and fast, divider
mismatch included (``signoff sim signoff/lesca.toml quad --corner typ -j 1`` at commit
8f7407b, and slow and fast at commit 75cd4c3 on the same netlists, schematic). The divider's
netlist did not change, and the bench without mismatch still gives it 3.355 mW at typical.

With the differential strobe path on one shared supply, the divider takes 3.36 mW at
typical, 2.67 mW at slow and 4.19 mW at fast, in ``signoff sim signoff/lesca.toml quad
--corner typ --samples 0`` (and slow, fast).

5. Open items
=============

The skew between I and Q under mismatch (section 4) was about half of the quadrature error
of the strobe path while the buffer fingers were separate instances. The divider's share on
the present netlist is not measured, and its matching must improve for that row to be met.
No layout exists, so every figure is from the schematic. The figures of this section were
made with a sine source in place of the DCO. The dco, startup, stress and div16 benches load
lesca_dco with lesca_div2 itself, so its input capacitance is in their tuning and start-up
figures.
