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

The benches were run on the crossings by the command below. They are the benches of the
sign-off and are described in the datasheet section of each block. Every figure in this
datasheet section is from the schematic.

.. code-block:: none

   signoff sim crossings/lesca_crossings.toml BENCH -j JOBS --corner CROSSINGS \
       --samples SAMPLES --out FOLDER

The startup, bank, stress and div16 benches were run one bench at a time with -j 2, in folders
under build/crossings, at commit ab86aa8. Its benches, netlists and models are those of
d677aa2, since the commits between the two change only the quad bench, its test and its
datasheet. The dco, quad and bbpd benches were run later with -j 1, the three commands at once,
in folders under /tmp/run-crossings, at commit 984fd05. The working tree held uncommitted
changes to benches/loop.py, benches/looptwo.py, benches/model.py and benches/div16.py and to
two tests, none of which the dco, quad or bbpd bench uses. The quad bench took three mismatch
samples a crossing, as ``make crossings`` does. The CPU time is user plus system time of the
whole command, ngspice included, as given by ``/usr/bin/time -v``, on a machine shared with
other runs. The remaining runs of section 2 were made later with -j 1, several
commands at once, in folders under /tmp/cross and /tmp/cross2, at the commits named in the
table. The model runs at fast_hot_low and typ_wcs were made at commit a00667e, whose loop
bench landed the tail gate with a first .ic 1.5 mV below the diode's mean (loop bench
datasheet, section 2), and the other runs at b9e1695 and 3640961, with the landing
constants of sign-off.
The bbpd bench was run once more at each crossing at commit 2ac73b4, after its runs were
made to last to the capture, with -j 1 and two commands at once, in folders under /tmp, and
the model and loop benches at slow_cold on the same commit, which holds the whole-cycle
modulator and the gear hand-over of sign-off before the two were changed (loop logic
datasheet).

The runs and their CPU time are listed below.

.. table:: Crossing runs

   =======  ======================================  =======  ====================  =======  =======
   Bench    CROSSINGS                               SAMPLES  FOLDER                Commit   CPU (s)
   =======  ======================================  =======  ====================  =======  =======
   startup  slow_cold,fast_hot_low,typ_wcs,typ_bcs  0        startup               ab86aa8  1260
   bank     slow_cold,fast_hot_low,typ_wcs,typ_bcs  0        bank                  ab86aa8  4
   stress   slow_cold,fast_hot_low                  0        stress_a              ab86aa8  212
   stress   typ_wcs,typ_bcs                         0        stress_b              ab86aa8  204
   div16    slow_cold,fast_hot_low                  0        div16_a               ab86aa8  490
   dco      typ_wcs,typ_bcs                         0        dco                   984fd05  838
   quad     typ_wcs,typ_bcs                         3        quad                  984fd05  59
   bbpd     typ_wcs,typ_bcs                         0        bbpd                  984fd05  244
   model    slow_cold                               0        model                 a00667e  289
   model    fast_hot_low                            0        model                 a00667e  734
   model    typ_wcs                                 0        model                 a00667e  691
   model    typ_bcs                                 0        model                 b9e1695  704
   loop     slow_cold                               0        loop                  b9e1695  213
   loop     fast_hot_low                            0        loop                  b9e1695  150
   loop     fast_hot_low                            0        loop                  3640961  1619
   loop     typ_wcs                                 0        loop                  b9e1695  1416
   loop     typ_bcs                                 0        loop                  b9e1695  1443
   div16    typ_wcs,typ_bcs                         0        div16                 b9e1695  339
   bbpd     slow_cold,fast_hot_low                  0        bbpd                  b9e1695  180
   quad     slow_cold,fast_hot_low                  3        quad                  b9e1695  52
   dco      slow_cold,fast_hot_low                  0        dco                   b9e1695  759
   bbpd     slow_cold                               0        rec_slow_cold         2ac73b4  152
   bbpd     fast_hot_low                            0        rec_fast_hot_low      2ac73b4  155
   bbpd     typ_wcs                                 0        rec_typ_wcs           2ac73b4  147
   bbpd     typ_bcs                                 0        rec_typ_bcs           2ac73b4  146
   model    slow_cold                               0        rec_model_slow_cold   2ac73b4  503
   loop     slow_cold                               0        rec_loop_slow_cold    2ac73b4  952
   quad     slow_cold                               30       quad                  1d77717  127
   loop     slow_cold                               0        loop_slow_cold        1946af7  1392
   loop     fast_hot_low                            0        loop_fhl              f93621f  1404
   =======  ======================================  =======  ====================  =======  =======

The startup bench takes 21 CPU minutes for its four crossings. The div16 bench took 490 CPU s
for two crossings before its bisection was cut to six steps, and 339 s for two after it. The
dco bench takes about 7 CPU minutes a crossing, the model bench about 12 and the loop bench
about 24.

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
   divider_speed  speed_ratio  min 1  2.056      2.875         2.788    2.679
   =============  ===========  =====  =========  ============  =======  =======

Every figure meets the row. The divider counts up to 3.912 GHz at slow_cold and 5.703 GHz at
fast_hot_low, against a fastest STB0 of 1.730 and 1.803 GHz. At typ_wcs and typ_bcs, run with
the six-step bisection that resolves 109 MHz, it counts up to 5.266 and 5.375 GHz against
1.717 and 1.824 GHz.

3.5 Tuning range
----------------

The dco bench runs band 0 at fine 0 for 40 ns and then every band at fine 0 and 64 from the
settled state, as in section 4.1 of the lesca_dco datasheet. Its four judged figures are
given below against their rows.

.. table:: DCO bench at the crossings (schematic)

   =============  =================  ========  =========  ============  =======  =======
   Row            Figure             Limit     slow_cold  fast_hot_low  typ_wcs  typ_bcs
   =============  =================  ========  =========  ============  =======  =======
   coverage_low   fmin_ghz           max 3.12  2.797      3.012         2.791    3.035
   coverage_high  fmax_ghz           min 3.28  3.459      3.606         3.434    3.649
   band_overlap   overlap_min_mhz    min 0.1   12.3       20.0          13.9     19.9
   settled_read   settled_error_mhz  max 0.2   0.099      0.286         0.029    0.096
   =============  =================  ========  =========  ============  =======  =======

Every figure meets its row but the settled read at fast_hot_low, 0.286 MHz against 0.2 MHz,
which repeats the 0.297 MHz of the earlier run with ``--at`` and stays listed
(crossing_fast_hot_settled). The two typical crossings differ only in their resistor, capacitor and HBT
corners, and these move the range much as the slow and fast sign-off corners do (lesca_dco
section 4.1). The lowest frequency at typ_bcs lies 2.74% below 3.12 GHz. That margin is
smaller than at any corner or crossing of lesca_dco section 4.1, and still more than the 1.5%
of the tank budget.

3.6 Quadrature
--------------

The quad bench drives lesca_div2 at 3.2 GHz and reads the spacing of the four strobe phases,
as in section 4 of the lesca_cml2cmos datasheet. It was run with three mismatch samples a
crossing (seeds 1 to 3), not the 30 of sign-off. Its judged figure is given below for each
sample and as the worst of the three.

.. table:: Quad bench at the crossings, three samples (schematic)

   ==========  ===================  =====  =========  ============  =======  =======
   Row         Figure               Limit  slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ==========  ===================  =====  =========  ============  =======  =======
   quadrature  error_deg, sample 1  max 2  1.7055     1.0424        0.8655   1.2801
   quadrature  error_deg, sample 2  max 2  2.7713     0.9999        1.3290   1.1246
   quadrature  error_deg, sample 3  max 2  5.5274     1.0276        1.9995   1.7090
   quadrature  error_deg, worst     max 2  5.5274     1.0424        1.9995   1.7090
   ==========  ===================  =====  =========  ============  =======  =======

At slow_cold two of the three samples miss the row, the worst by 5.53 deg, as in the earlier
run with ``--at``, and the case stays listed (crossing_slow_cold_quad). At the typical
crossings every sample meets the row, sample 3 at typ_wcs by only 0.0005 deg. Three samples do not
show the tail of the spread, and at the typical sign-off corner the worst of 30 samples is
3.33 deg (lesca_cml2cmos section 4), so these figures do not show that the row holds at the
typical crossings.

The table above was made on the netlist that drew each matched device of lesca_cml2cmos as
separate instances, which the kit's mismatch treats as optimistic (design review finding
DR-31). On the netlist with one instance a device, the quad bench at slow_cold and
fast_hot_low, three samples each, gives the figures below (commit 6457061, schematic). The
typical crossings were not run again.

.. table:: Quad bench at two crossings, one instance a matched device, three samples (schematic)

   ==========  ===================  =====  =========  ============
   Row         Figure               Limit  slow_cold  fast_hot_low
   ==========  ===================  =====  =========  ============
   quadrature  error_deg, sample 1  max 2  1.31       2.09
   quadrature  error_deg, sample 2  max 2  3.17       3.33
   quadrature  error_deg, sample 3  max 2  6.37       3.30
   quadrature  error_deg, worst     max 2  6.37       3.33
   ==========  ===================  =====  =========  ============

The quad bench was run once more at slow_cold with the 30 samples of sign-off, on the
one-instance netlist of commit 1d77717, in a folder under /tmp (schematic). The command
took 127 CPU s (user and system) and ngspice 4.1 CPU s a sample. The results are given
below.

.. table:: Quad bench at slow_cold, one instance a matched device, 30 samples (schematic)

   ==========  ===================================  =====  =========
   Row         Figure                               Limit  slow_cold
   ==========  ===================================  =====  =========
   quadrature  error_deg, worst (sample 23)         max 2  45.85
   quadrature  error_deg, second worst (sample 3)   max 2  6.37
   quadrature  error_deg, median                    max 2  3.23
   quadrature  samples above 2 deg                  max 0  25
   ==========  ===================================  =====  =========

Sample 23 drives STB0 with a duty cycle of 68% and STB180 with 42%, and its rising spacings
run from 54 to 136 deg. The divider sets it, through its bias at the reduced tail current
that lesca_bias gives in that sample (lesca_div2 datasheet, section 4). Without sample 23
the worst case is 6.37 deg, as in the three-sample run.

3.7 Phase detector
------------------

The bbpd bench finds the balance point of lesca_bbpd by bisection and the decision time near
it, with D and DB from lesca_div16 and CK from lesca_refbuf, as in section 4 of the lesca_bbpd
datasheet. Every run lasts to the falling edge of CK, where the logic captures the decision.
The one row on this bench, bbpd_decision, holds the decision of a 0.01 ps input to the full
level within the capture. The figures of the runs at commit 2ac73b4 are given below.

.. table:: Bbpd bench at the crossings (schematic)

   ========================  ========  =========  ============  =======  =======
   Figure                    Limit     slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ========================  ========  =========  ============  =======  =======
   div16_ratio_1g8           none      16         16            16       16
   div16_delay_ps            none      136.68     99.63         102.81   102.81
   div16_skew_ps             none      78.41      53.82         57.88    57.88
   div16_power_uw            none      71.59      83.67         85.24    85.24
   refbuf_delay_ps           none      134.90     98.90         104.58   104.58
   refbuf_rise_ps            none      44.37      37.96         37.62    37.62
   balance_ps                none      1.118      3.678         2.849    2.849
   decision_10ps_ps          none      442.5      256.4         285.8    285.8
   decision_1ps_ps           none      641.3      315.7         361.8    361.8
   decision_0p01ps_ps        none      1086.5     460.5         538.1    538.1
   decision_full_10ps_ps     none      505.4      304.5         337.8    337.8
   decision_full_1ps_ps      none      704.2      363.9         413.8    413.8
   decision_full_0p01ps_ps   max 5000  1149.4     508.6         590.1    590.1
   capture_ps                none      5005.2     4998.3        5004.5   5004.5
   ========================  ========  =========  ============  =======  =======

The row is met at every crossing. Its worst case is slow_cold, where the decision leaves
3.85 ns of the capture. The bench used to stop there in its bisection, because its runs
ended 1.2 ns after the reference edge and a run about 12 fs from the balance point had not
decided by then (failure note on detector runs cut short of the capture).

The two typical crossings give the same figures, which are those of the typical corner in
the lesca_bbpd datasheet. The bench and its three cells hold MOS devices alone, with ideal
sources, resistors and capacitors, so the resistor, capacitor and HBT corners that tell the
two crossings apart do not enter. div16_power_uw reads about 1% lower than in the earlier
runs, because the earlier runs ended 50 ps before the end of its eight-cycle average.

3.8 Loop model
--------------

The model bench measures the blocks at the crossing and runs the loop model, as in the model
bench datasheet. Its judged figures are given below (model, with parameters from schematic
runs at the crossing). The jitter is an estimate from simulated device noise and
sensitivities.

.. table:: Model bench at the crossings

   ===============  =============  ============  =========  ============  =======  =======
   Row              Figure         Limit         slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ===============  =============  ============  =========  ============  =======  =======
   lock_time        lock_time_us   max 20        13.83      13.19         16.19    14.46
   jitter           jitter_ps      max 1.5       0.986      0.596         0.596    0.571
   reference_spur   spur_dbc       max -40       -70.90     -67.09        -67.30   -69.85
   bandwidth        bandwidth_mhz  1 to 4        3.19       2.85          3.39     2.95
   ===============  =============  ============  =========  ============  =======  =======

Every figure meets its row. The first slow_cold run stopped in the detector's bisection
(run 14 made no decision within 1.2 ns), and the figures given are those of the run at
commit 2ac73b4, whose runs last to the capture. The jitter at slow_cold is the worst of 16
positions across a fine unit, and the other crossings' figures were taken at one position
before the bench took the worst. The lock time at typ_wcs, 16.19 us, is the longest of any corner or crossing, since the warm
band there is band 9 and the band search walks further.

3.9 Loop bench
--------------

The loop bench makes the settling run and the ten-cycle transistor run at the crossing, as
in the loop bench datasheet. Its judged figures are given below (schematic, the settling
run with the fitted oscillator and dividers and the transistor run on transistors).

.. table:: Loop bench at the crossings

   ===============  ================  ======  =========  ============  =======  =======
   Row              Figure            Limit   slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ===============  ================  ======  =========  ============  =======  =======
   lock_corners     locked            min 1   1          0             1        1
   model_agreement  step_error_pct    max 20  24.2       23.5          3.9      9.4
   ===============  ================  ======  =========  ============  =======  =======

At typ_wcs and typ_bcs the loop locks. The transistor runs start 23.2 and 24.9 ps late, end
at +2.6 and -5.2 ps, and the settling runs' lock outputs rise at cycles 109 and 173. At
slow_cold the first run stopped in its detector bisection like the model bench, and the run
at commit 2ac73b4 locks, with the settling run's lock output rising at cycle 173, while its
agreement of 24.2% misses the row as at fast. At fast_hot_low
the first run (commit b9e1695) stopped after three runs had not brought the tail gate
within 0.4 mV of its target, the third missing by 0.41 mV, which led to a fourth run. The
second run (commit 3640961) landed the gate in four runs and locked in the settling run, and
its transistor run passed the count, period, gain and fall rules (fall 18.1 ps against
19.2 ps predicted). Its first error was 25.18 ps, 0.18 ps outside the 5 ps placement window,
so locked was 0 in that run. The DCO ran 0.34 MHz above its warm
integral's read before the first feedback edge, and the placement takes the period from the
64 tank cycles before that edge.

Both low-supply crossings were run again after the settling run's alignment was mended
(failure note on the settling alignment at slow, cold). The slow_cold run is at commit
1946af7 and the fast_hot_low run at commit f93621f, whose loop bench is the same, each with
``signoff sim crossings/lesca_crossings.toml loop --corner CROSSING`` (schematic, with the
extracted lesca_dco_core). Their figures are given below.

.. table:: Loop bench at the low-supply crossings after the alignment repair

   ==============================  =============  =============
   Figure                          slow_cold      fast_hot_low
   ==============================  =============  =============
   locked                          1              1
   alignment runs                  3              3
   settle_gear_shift_cycle         78             78
   settle_lock_rise_cycle          142            142
   settle_final_error_ps           -0.65          1.54
   settle_worst_error_last60_ps    1.40           2.39
   transistor_first_error_ps       18.34          19.50
   transistor_fall_ps (predicted)  18.31 (18.34)  14.95 (19.41)
   step_error_pct (max 20)         31.5           27.1
   cpu_s                           1392           1404
   ==============================  =============  =============

The loop locks at both crossings, and the placed first error at fast_hot_low now lies
inside its window. The agreement misses its row at both, as it does at fast
(lesca:spec:model_agreement).

4. Misses
=========

The following cases miss a row at a crossing, each listed on signoff/pending:

* the settled read of the dco bench at fast_hot_low, 0.286 MHz against 0.2 MHz
  (crossing_fast_hot_settled),
* the quadrature at slow_cold, 45.85 deg worst of 30 samples on the netlist with one
  instance a matched device, where the divider nearly fails in one sample, and 3.33 deg at
  fast_hot_low, worst of three (crossing_slow_cold_quad),
* the agreement of the loop bench at slow_cold and fast_hot_low, 31.5% and 27.1% against 20%
  in the runs after the alignment repair (lesca:spec:model_agreement misses the same way at
  fast).

No figure of the startup, bank, stress, div16 or bbpd bench misses its limit at a crossing. The
quadrature row was judged on 30 samples at slow_cold and on three at the other crossings
(section 3.6).

5. Not run
==========

Every bench of the sign-off has now run at the four crossings, apart from the power bench,
whose row is stated at the typical corner.
