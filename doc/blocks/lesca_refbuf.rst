.. ==========================================================================
.. lesca_refbuf.rst  reference buffer datasheet
.. ==========================================================================

==============================
lesca_refbuf, reference buffer
==============================

1. Design
=========

lesca_refbuf squares the 100 MHz reference into clk_ref. It is two static inverters of
rising size, so the output has the polarity of the input. The first stage is small so that
it loads the 50 ohm source with about 5 fF, and the second drives the sampler clock of
lesca_bbpd and the clock input of the logic. The bbpd bench loads clk_ref with 20 fF for
the logic input. lesca_pll carries 10 fF of wire on CLK_REF and no logic load, and so do the
balance-point, noise and settling runs of the loop and model benches. The buffer delay is
not trimmed, because the detector bench measures the balance point from the reference pin
through this buffer.

2. Ports
========

The ports are listed below in netlist order.

.. table:: Ports of lesca_refbuf

   ====  ===  ==============================================================
   Port  Dir  Function
   ====  ===  ==============================================================
   IN    in   Reference, rail to rail, from a 50 ohm source with 100 ps edges
   OUT   out  clk_ref to lesca_bbpd CK and the logic
   VDD   pwr  Supply
   VSS   pwr  Ground
   ====  ===  ==============================================================

3. Sizes
========

All devices are at L 0.13 um. The widths follow the inverter delay table
(tables/inverter_delay.csv, inv_n1_p2).

.. table:: Devices of lesca_refbuf

   ======  ============  ========  ======================================
   Device  Type          W (um)    Reason
   ======  ============  ========  ======================================
   XN1     sg13_lv_nmos  1.5       Input stage, light load on the source
   XP1     sg13_lv_pmos  3
   XN2     sg13_lv_nmos  6         Drives about 45 fF with the wire
   XP2     sg13_lv_pmos  12
   ======  ============  ========  ======================================

The block holds 4 transistors and two estimated wire loads (1 fF and 10 fF).

4. Results
==========

The bbpd bench drives IN from a 50 ohm source with a 100 ps ramp and loads OUT with
lesca_bbpd and 20 fF. The delay is from IN to OUT at VDD/2, and the rise time is that of
OUT from 20 % to 80 % of VDD. The figures are from the schematic.

.. table:: Reference buffer results (signoff sim signoff/lesca.toml bbpd --corner CORNER, schematic)

   ===============================  =======  =======  =======
   Figure                           typ      slow     fast
   ===============================  =======  =======  =======
   Delay (ps)                       104.6    138.6    83.5
   Rise, 20 % to 80 % (ps)          37.6     52.2     28.2
   ===============================  =======  =======  =======

The delay is part of the detector's balance point, which is measured through this buffer.
