=====================
Device sizing tables
=====================

1. Design
=========

The sizing tables are made by ``make tables`` (``tools/devtables.py``) from the kit's
PSP models in ngspice, so every figure here comes from the model and none from a layout.
``tables/nmos_gmid.csv`` and ``tables/pmos_gmid.csv`` hold a DC sweep of sg13_lv_nmos and
sg13_lv_pmos (W 1 um, ng 1, mos_tt, 27 C, \|VDS\| 0.6 V, \|VGS\| 0 to 1.2 V in 25 mV steps)
at L 0.13, 0.26, 0.5 and 1.0 um, read from the model's operating point. The gate capacitance
includes the overlap terms, and fT is gm / (2 pi Cgg). ``tables/vt.csv`` gives the model's
threshold at the bias where it equals \|VGS\|, and ``tables/inverter_delay.csv`` gives the
delay of sg13g2_inv_1, sg13g2_inv_2 and an inverter of kit transistors (inv_n1_p2,
sg13_lv_nmos W 1 um and sg13_lv_pmos W 2 um at L 0.13 um), each driven by a like inverter
at the three corners.

2. Key figures
==============

The figures below are read from the tables, with ID/W interpolated on the branch above the
peak of gm/ID (``make tables`` at commit 9759040, mos_tt, 27 C, model).

.. table:: Threshold, current density and fT per length

   ========  ======  ======  ================  ================  ==============
   Device    L (um)  VT (V)  ID/W at gm/ID 15  ID/W at gm/ID 10  fT at gm/ID 10
                             (uA/um)           (uA/um)           (GHz)
   ========  ======  ======  ================  ================  ==============
   nmos      0.13    0.456   5.3               20.7              20.3
   nmos      0.26    0.347   4.8               15.3              9.6
   nmos      0.5     0.290   3.2               9.5               3.6
   nmos      1.0     0.255   1.75              5.2               1.1
   pmos      0.13    0.418   3.5               10.5              12.1
   pmos      0.26    0.382   1.76              5.0               3.3
   pmos      0.5     0.362   1.02              2.9               1.0
   pmos      1.0     0.350   0.54              1.51              0.3
   ========  ======  ======  ================  ================  ==============

The inverter delays at a 10 fF load are listed below (``make tables`` at commit 9759040,
model). The corners are
typ (mos_tt, 1.2 V, 27 C), slow (mos_ss, 1.14 V, 125 C) and fast (mos_ff, 1.26 V, -40 C).
Delays are 50 % to 50 % from the inverter input.

.. table:: Inverter delay at 10 fF

   ======  ============  ===========  ===========
   Corner  Cell          tpdr (ps)    tpdf (ps)
   ======  ============  ===========  ===========
   typ     sg13g2_inv_1  46.0         43.9
   typ     sg13g2_inv_2  28.8         28.9
   typ     inv_n1_p2     33.8         37.4
   slow    sg13g2_inv_1  65.2         63.8
   slow    sg13g2_inv_2  40.7         41.5
   slow    inv_n1_p2     48.4         54.3
   fast    sg13g2_inv_1  32.3         31.4
   fast    sg13g2_inv_2  20.9         21.1
   fast    inv_n1_p2     23.8         27.0
   ======  ============  ===========  ===========

3. Model notes
==============

The NMOS threshold falls from 0.46 V at L 0.13 um to 0.26 V at L 1.0 um because of the pocket
implant terms of the model (reverse short-channel effect), so a longer NMOS carries more current
than 1/L scaling predicts. The NMOS gm/gds at \|VDS\| 0.6 V stays below about 45 even at
L 1.0 um, while the PMOS of the same length reaches 100 to 300 in moderate inversion. At
L 0.13 um the overlap and fringe capacitance of both gate edges together is about 1.2 fF/um,
larger than the channel term, because the effective length in the model is 71 nm. Below
\|VGS\| 0.33 V at L 0.13 um the PMOS carries more current than the NMOS.
