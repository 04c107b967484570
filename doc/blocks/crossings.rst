.. ==========================================================================
.. crossings.rst  block benches at the corner crossings
.. ==========================================================================

======================================
Block benches at the corner crossings
======================================

1. Crossings
============

The sign-off corners pair slow process with 125 C and fast process with -40 C. The ranges of
the specification also allow the crossings below, which crossings/lesca_crossings.toml
defines on top of signoff/lesca.toml. They are run by hand, outside CI, to find block limits
that the three sign-off corners can hide. signoff sim judges the rows of signoff/lesca.toml
and signoff/lesca.limits.toml at the crossings in place of each row's corners, and marks the
result as not a sign-off.

The four crossings are listed below.

.. table:: Corner crossings of crossings/lesca_crossings.toml

   ============  =======  =======  ========  ==================================
   Crossing      Process  VDD (V)  Temp (C)  Resistor, capacitor and HBT corner
   ============  =======  =======  ========  ==================================
   slow_cold     ss       1.14     -40       wcs
   fast_hot_low  ff       1.14     125       bcs
   typ_wcs       tt       1.20     27        wcs
   typ_bcs       tt       1.20     27        bcs
   ============  =======  =======  ========  ==================================

2. Runs
=======

The startup, bank, stress and div16 benches were run on the crossings one bench at a time,
with at most two ngspice runs at once, by the command below. The benches are those of the
sign-off and are described in the datasheet section of each block. Every figure in this
section is from the schematic.

.. code-block:: none

   signoff sim crossings/lesca_crossings.toml BENCH -j 2 --corner CROSSINGS --samples 0 \
       --out build/crossings/FOLDER

The runs were made at commit ab86aa8. Its benches, netlists and models are those of d677aa2,
since the commits between the two change only the quad bench, its test and its datasheet.
The CPU time is user plus system time of the whole command, ngspice included, as given by
``/usr/bin/time -v``, on a machine shared with other runs.

The runs and their CPU time are listed below.

.. table:: Crossing runs

   =======  ======================================  ========  =======
   Bench    CROSSINGS                               FOLDER    CPU (s)
   =======  ======================================  ========  =======
   startup  slow_cold,fast_hot_low,typ_wcs,typ_bcs  startup   1260
   bank     slow_cold,fast_hot_low,typ_wcs,typ_bcs  bank      4
   stress   slow_cold,fast_hot_low                  stress_a  212
   stress   typ_wcs,typ_bcs                         stress_b  204
   div16    slow_cold,fast_hot_low                  div16_a   490
   =======  ======================================  ========  =======

The startup bench takes 21 CPU minutes for its four crossings. The div16 bench takes 490 CPU s
for two, so four would take about 16 CPU minutes, and the typical crossings were left out to
keep it within 15.

3. Results
==========

3.1 Start-up
------------

The startup bench ramps the supply without initial conditions, enables lesca_bias and then
the DCO at band 16 and fine 32, as in section 5 of the lesca_dco_tail datasheet. Its three
judged figures are given below against their rows.

.. table:: Startup bench at the crossings (schematic)

   ==================  ==============  =========  =========  ============  =======  =======
   Row                 Figure          Limit      slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ==================  ==============  =========  =========  ============  =======  =======
   startup_bias        bias_settle_ns  max 500    11.97      11.93         10.69    10.57
   startup_dco         dco_start_ns    max 300    69.43      22.95         34.42    25.99
   startup_oscillates  dco_oscillates  min 1      1          1             1        1
   ==================  ==============  =========  =========  ============  =======  =======

Every figure meets its row. The DCO starts slowest at slow_cold, where the tail current is
3.37 mA and the differential peak 0.57 V. That is 20 ns later than at the slow sign-off
corner (lesca_dco_tail section 5), and still within a quarter of the limit.

3.2 Bank
--------

The bank bench reads the differential admittance of lesca_dco_core at 3.12 GHz with every
switch on, as in section 4.2 of the lesca_dco datasheet. Its judged figure is given below.

.. table:: Bank bench at the crossings (schematic)

   ======  ======  ======  =========  ============  =======  =======
   Row     Figure  Limit   slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ======  ======  ======  =========  ============  =======  =======
   bank_q  q_on    min 40  177.3      179.3         184.5    225.9
   ======  ======  ======  =========  ============  =======  =======

Every figure meets its row. The bank_q row is meant for the extracted layout, which is not
drawn yet, so these figures hold for the schematic alone. The slow sign-off corner at 125 C
stays the lowest case (lesca_dco section 4.2).

3.3 Gate oxide stress
---------------------

The stress bench reads the peak \|VGS\| and \|VGD\| of the 161 thin-oxide devices on the
tank at bands 0 and 31, each at fine 0 and 64, as in section 4.3 of the lesca_dco datasheet.
Its judged figure is given below.

.. table:: Stress bench at the crossings (schematic)

   ===============  =========  ========  =========  ============  =======  =======
   Row              Figure     Limit     slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ===============  =========  ========  =========  ============  =======  =======
   varactor_stress  vgs_max_v  max 1.65  1.184      1.396         1.302    1.404
   ===============  =========  ========  =========  ============  =======  =======

Every figure meets its row. At each crossing the peak is \|VGS\| of a varactor of fine unit
0 at band 0 and fine 64, the same device group and case as at the sign-off corners. The
largest figure, 1.404 V at typ_bcs, stays below the 1.466 V of the fast sign-off corner, whose
supply is 1.26 V (lesca_dco section 4.3).

3.4 Divider speed
-----------------

The div16 bench finds the highest frequency at which lesca_div16 divides by 16 and compares
it with the fastest STB0 of the crossing, as in section 6 of the lesca_div16 datasheet. Its
judged figure is given below.

.. table:: Div16 bench at the crossings (schematic)

   =============  ===========  =====  =========  ============  =======  =======
   Row            Figure       Limit  slow_cold  fast_hot_low  typ_wcs  typ_bcs
   =============  ===========  =====  =========  ============  =======  =======
   divider_speed  speed_ratio  min 1  2.056      2.875         not run  not run
   =============  ===========  =====  =========  ============  =======  =======

Both figures meet the row. The divider counts up to 3.912 GHz at slow_cold and 5.703 GHz at
fast_hot_low, against a fastest STB0 of 1.730 and 1.803 GHz.

4. Misses
=========

No figure of the startup, bank, stress or div16 bench misses its limit at a crossing that was
run.

5. Not run
==========

The following were not run at the crossings:

* the div16 bench at typ_wcs and typ_bcs,
* the dco, quad and bbpd benches at typ_wcs and typ_bcs,
* the model bench (the loop model) at every crossing,
* the loop bench at every crossing.

The dco, quad and bbpd benches were run earlier at slow_cold and fast_hot_low, as the slow and
fast sign-off corners with temperature and supply set by ``--at``, not with
crossings/lesca_crossings.toml. The dco and quad results are given in section 4.1 of the
lesca_dco datasheet and section 4 of the lesca_cml2cmos datasheet. In those runs the settled
read at fast_hot_low (0.297 MHz against 0.2 MHz) and the quadrature error at slow_cold (up to
5.50 deg over three samples against 2 deg) exceed the limits of their rows, and the bbpd bench
at slow_cold stopped in its bisection without a figure. The three cases are held on
signoff/pending and were not repeated here.
