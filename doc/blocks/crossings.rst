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
sign-off and are described in the datasheet section of each block. A figure is from the
schematic unless its table or text names the extracted lesca_dco_core.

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

Every bench was run once more at the four crossings on commit 7c65499, with -j 1 and three
commands at once, in folders under /tmp/cross_final, on the design with the extracted
lesca_dco_core. The [[cell]] entry of lesca_dco_core in signoff/lesca.toml names its
extraction, so the benches that include the core (startup, bank, stress, div16 and dco)
simulate the extracted core with the schematics of the other cells, and the quad and bbpd
benches simulate schematics alone. Each command was given ``--samples 3``, as ``make
crossings`` does, and signoff then ran three mismatch samples a crossing after the four runs
without mismatch on every bench, not on the quad bench alone. The startup and dco commands
were stopped by hand in their first mismatch sample to stay within the time of the run, so
their figures are those of the runs without mismatch, and their CPU time leaves out the
stopped sample. The quad command ran the samples alone, since its row is sampled, and exited
with status 1 because the row is missed.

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
   loop     fast_hot_low                            0        lead/loop_fhl10       cb76380  2214
   startup  slow_cold,fast_hot_low,typ_wcs,typ_bcs  0 of 3   cross_final/startup   7c65499  1151
   dco      slow_cold,fast_hot_low,typ_wcs,typ_bcs  0 of 3   cross_final/dco       7c65499  1602
   div16    slow_cold,fast_hot_low,typ_wcs,typ_bcs  3        cross_final/div16     7c65499  2423
   stress   slow_cold,fast_hot_low,typ_wcs,typ_bcs  3        cross_final/stress    7c65499  1348
   bank     slow_cold,fast_hot_low,typ_wcs,typ_bcs  3        cross_final/bank      7c65499  15
   quad     slow_cold,fast_hot_low,typ_wcs,typ_bcs  3        cross_final/quad      7c65499  61
   bbpd     slow_cold,fast_hot_low,typ_wcs,typ_bcs  3        cross_final/bbpd      7c65499  1977
   =======  ======================================  =======  ====================  =======  =======

The startup bench takes 21 CPU minutes for its four crossings. The div16 bench took 490 CPU s
for two crossings before its bisection was cut to six steps, and 339 s for two after it. The
dco bench takes about 7 CPU minutes a crossing, the model bench about 12 and the loop bench
about 24.
In the run of commit 7c65499 one crossing without mismatch took 197 to 325 CPU s on the
startup bench, 363 to 449 s on dco, 114 to 125 s on div16, 45 to 57 s on stress and 107 to
129 s on bbpd, as the benches print them. A mismatch sample of div16 or stress took 1.0 to
1.4 times as long as the run without mismatch, and up to 3.4 times as long in the eight
samples whose settling run was still moving at 18 ns and was run on to 40 ns.

3. Results
==========

3.1 Start-up
------------

The startup bench ramps the supply without initial conditions, enables lesca_bias and then
the DCO at band 16 and fine 32, as in section 5 of the lesca_dco_tail datasheet. Its three
judged figures from the run of commit 7c65499 (folder /tmp/cross_final/startup, extracted
lesca_dco_core) are given below against their rows. The command was stopped in its first
mismatch sample, so the figures are those of the four crossings without mismatch.

.. table:: Startup bench at the crossings (extracted lesca_dco_core, commit 7c65499)

   ==================  ==============  =========  =========  ============  =======  =======
   Row                 Figure          Limit      slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ==================  ==============  =========  =========  ============  =======  =======
   startup_bias        bias_settle_ns  max 500    11.97      11.93         10.69    10.57
   startup_dco         dco_start_ns    max 300    68.77      22.69         36.14    26.54
   startup_oscillates  dco_oscillates  min 1      1          1             1        1
   ==================  ==============  =========  =========  ============  =======  =======

Every figure meets its row at every crossing. The start times lie within 1.8 ns of the
earlier schematic run of commit ab86aa8 (69.43, 22.95, 34.42 and 25.99 ns). The DCO starts
slowest at slow_cold, where the tail current is 3.37 mA and the differential swing 0.54 V.
That is still within a quarter of the limit.

3.2 Bank
--------

The bank bench reads the differential admittance of lesca_dco_core at 3.12 GHz with every
switch on, as in section 4.2 of the lesca_dco datasheet. Its judged figure from the run of
commit 7c65499 (folder /tmp/cross_final/bank, extracted lesca_dco_core) is given below, with
the earlier schematic run of commit ab86aa8 for comparison.

.. table:: Bank bench at the crossings

   ======  ==============================  ======  =========  ============  =======  =======
   Row     Figure                          Limit   slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ======  ==============================  ======  =========  ============  =======  =======
   bank_q  q_on, extracted                 min 40  169.1      167.8         176.0    211.1
   bank_q  q_on, extracted, least sample   min 40  168.9      167.8         175.8    210.8
   bank_q  q_on, schematic (ab86aa8)       min 40  177.3      179.3         184.5    225.9
   ======  ==============================  ======  =========  ============  =======  =======

Every figure meets its row at every crossing. The extraction lowers the Q by 4.6 to 6.6%, and
mismatch moves it by less than 1. The extraction holds capacitance alone, so the
resistance of the tank buses is in none of these figures (bank_bus_resistance).

3.3 Gate oxide stress
---------------------

The stress bench reads the peak \|VGS\| and \|VGD\| of the thin-oxide devices on the tank
(163 in the bench of commit 7c65499) at bands 0 and 31, each at fine 0 and 64, as in section
4.3 of the lesca_dco datasheet. Its judged figure from the run of commit 7c65499 (folder
/tmp/cross_final/stress, extracted lesca_dco_core) is given below. signoff judged the row on
the four runs without mismatch, and the command also ran three mismatch samples a crossing.

.. table:: Stress bench at the crossings (extracted lesca_dco_core, commit 7c65499)

   ===============  ===================  ========  =========  ============  =======  =======
   Row              Figure               Limit     slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ===============  ===================  ========  =========  ============  =======  =======
   varactor_stress  vgs_max_v            max 1.65  1.168      1.364         1.286    1.387
   varactor_stress  vgs_max_v, sample 1  max 1.65  1.209      1.401         1.324    1.429
   varactor_stress  vgs_max_v, sample 2  max 1.65  1.139      1.350         1.261    1.362
   varactor_stress  vgs_max_v, sample 3  max 1.65  1.138      1.342         1.254    1.355
   ===============  ===================  ========  =========  ============  =======  =======

Every figure meets its row at every crossing. Without mismatch the peak is \|VGS\| of a
varactor of fine unit 0 at band 0 and fine 64, as at the sign-off corners, and it lies 0.016
to 0.032 V below the earlier schematic run of commit ab86aa8 (1.184, 1.396, 1.302 and
1.404 V). With mismatch the peak moves to other fine units, and the largest figure, 1.429 V
in the first sample at typ_bcs (fine unit 60), leaves 0.22 V to the limit.

3.4 Divider speed
-----------------

The div16 bench finds the highest frequency at which lesca_div16 divides by 16 and compares
it with the fastest STB0 of the crossing, as in section 6 of the lesca_div16 datasheet. Its
judged figure from the run of commit 7c65499 (folder /tmp/cross_final/div16, extracted
lesca_dco_core) is given below. signoff judged the row on the four runs without mismatch,
and the command also ran three mismatch samples a crossing, whose figures are given too.

.. table:: Div16 bench at the crossings (extracted lesca_dco_core, commit 7c65499)

   =============  =====================  =====  =========  ============  =======  =======
   Row            Figure                 Limit  slow_cold  fast_hot_low  typ_wcs  typ_bcs
   =============  =====================  =====  =========  ============  =======  =======
   divider_speed  speed_ratio            min 1  2.076      2.937         2.858    2.742
   divider_speed  speed_ratio, sample 1  min 1  2.018      2.832         2.863    2.693
   divider_speed  speed_ratio, sample 2  min 1  2.075      2.931         2.912    2.735
   divider_speed  speed_ratio, sample 3  min 1  2.075      2.874         2.793    2.735
   fmax_ghz       without mismatch       none   3.844      5.703         5.266    5.375
   stb0_max_ghz   without mismatch       none   1.684      1.765         1.675    1.782
   =============  =====================  =====  =========  ============  =======  =======

Every figure meets the row at every crossing, the least being 2.018 in the first sample at
slow_cold. The divider counts up to the same frequencies as in the earlier schematic runs
but for slow_cold, 3.844 against 3.912 GHz, where the earlier figure came from the bisection
before it was cut to six steps. The fastest STB0 is 2.1 to 2.7% lower than in the earlier
schematic runs (1.730, 1.803, 1.717 and 1.824 GHz), because the extracted core runs slower.

3.5 Tuning range
----------------

The dco bench runs band 0 at fine 0 for 40 ns and then every band at fine 0 and 64 from the
settled state, as in section 4.1 of the lesca_dco datasheet. Its four judged figures from
the run of commit 7c65499 (folder /tmp/cross_final/dco, extracted lesca_dco_core) are given
below against their rows, with the earlier schematic runs for comparison (commit b9e1695
at slow_cold and fast_hot_low, 984fd05 at the typical crossings). The command was stopped as
its first mismatch sample began, so the figures are those of the four crossings without
mismatch.

.. table:: DCO bench at the crossings

   =============  =================  ========  ==========  =========  ============  =======  =======
   Row            Figure             Limit     Netlist     slow_cold  fast_hot_low  typ_wcs  typ_bcs
   =============  =================  ========  ==========  =========  ============  =======  =======
   coverage_low   fmin_ghz           max 3.12  extracted   2.768      2.985         2.763    3.004
   coverage_high  fmax_ghz           min 3.28  extracted   3.367      3.530         3.350    3.563
   band_overlap   overlap_min_mhz    min 0.1   extracted   12.8       20.9          14.2     20.5
   settled_read   settled_error_mhz  max 0.2   extracted   0.066      0.106         0.186    0.077
   coverage_low   fmin_ghz           max 3.12  schematic   2.797      3.012         2.791    3.035
   coverage_high  fmax_ghz           min 3.28  schematic   3.459      3.606         3.434    3.649
   band_overlap   overlap_min_mhz    min 0.1   schematic   12.3       20.0          13.9     19.9
   settled_read   settled_error_mhz  max 0.2   schematic   0.099      0.286         0.029    0.096
   =============  =================  ========  ==========  =========  ============  =======  =======

On the extracted core every figure meets its row at every crossing. The settled read at
fast_hot_low, which missed at 0.286 MHz on the schematic (crossing_fast_hot_settled), reads
0.106 MHz. The largest settled error is now 0.186 MHz at typ_wcs, 0.014 MHz inside the
limit. The extraction lowers the top of the range by 76 to 92 MHz and its bottom by 27 to
31 MHz, so the upper margin shrinks most. It is smallest at typ_wcs, where 3.350 GHz lies
2.13% above 3.28 GHz, and 2.65% at slow_cold. The lowest frequency at typ_bcs lies 3.73%
below 3.12 GHz.

3.6 Quadrature
--------------

The quad bench drives lesca_div2 at 3.2 GHz and reads the spacing of the four strobe phases,
as in section 4 of the lesca_cml2cmos datasheet. It was run with three mismatch samples a
crossing (seeds 1 to 3), not the 30 of sign-off. Its judged figure from the run of commit
7c65499 (folder /tmp/cross_final/quad, schematic, one instance a matched device) is given
below for each sample and as the worst of the three.

.. table:: Quad bench at the crossings, three samples (schematic, commit 7c65499)

   ==========  ===================  =====  =========  ============  =======  =======
   Row         Figure               Limit  slow_cold  fast_hot_low  typ_wcs  typ_bcs
   ==========  ===================  =====  =========  ============  =======  =======
   quadrature  error_deg, sample 1  max 2  1.309      2.086         2.092    2.108
   quadrature  error_deg, sample 2  max 2  3.166      3.332         3.079    3.211
   quadrature  error_deg, sample 3  max 2  6.374      3.301         3.717    3.794
   quadrature  error_deg, worst     max 2  6.374      3.332         3.717    3.794
   ==========  ===================  =====  =========  ============  =======  =======

The row is missed at every crossing. Only the first sample at slow_cold meets it, and the
other 11 figures lie between 2.09 and 6.37 deg. The slow_cold and fast_hot_low figures agree
to two decimals with those of the earlier run on the same netlist (commit 6457061). The
typical crossings had been run only on the earlier netlist that drew each matched device as
separate instances, where the worst of three was 1.9995 and 1.709 deg. On the one-instance
netlist they miss as the typical sign-off corner does, whose worst of 30 samples on this
netlist is 4.15 deg (lesca:spec:quadrature).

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
level within the capture. The figures of the run of commit 7c65499 (folder
/tmp/cross_final/bbpd, schematic) without mismatch are given below. Every one of them equals
the figure of the earlier run of commit 2ac73b4.

.. table:: Bbpd bench at the crossings (schematic, commit 7c65499)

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

The command also ran three mismatch samples a crossing. signoff judged the row on the runs
without mismatch, and the sampled figures of the row are given below.

.. table:: Bbpd bench at the crossings, three mismatch samples (schematic, commit 7c65499)

   ==================================  ========  =========  ============  =========  =========
   Figure                              Limit     slow_cold  fast_hot_low  typ_wcs    typ_bcs
   ==================================  ========  =========  ============  =========  =========
   decision_full_0p01ps_ps, sample 1   max 5000  1243.3     522.6         606.0      606.0
   decision_full_0p01ps_ps, sample 2   max 5000  1157.3     521.6         602.6      602.6
   decision_full_0p01ps_ps, sample 3   max 5000  1196.4     509.3         597.2      597.2
   balance_ps, range of the samples    none      1.08-4.95  3.46-6.94     3.01-5.81  3.01-5.81
   ==================================  ========  =========  ============  =========  =========

The row is met at every crossing and in every sample. Its worst case is slow_cold, where the
decision leaves 3.85 ns of the capture without mismatch and 3.77 ns in the first sample.
The bench used to stop there in its bisection, because its runs ended 1.2 ns after the
reference edge and a run about 12 fs from the balance point had not decided by then
(failure note on detector runs cut short of the capture).

The two typical crossings give the same figures, in each sample too, and those without
mismatch are the figures of the typical corner in the lesca_bbpd datasheet. The bench and its
three cells hold MOS devices alone, with ideal sources, resistors and capacitors, so the
resistor, capacitor and HBT corners that tell the two crossings apart do not enter.
div16_power_uw reads about 1% lower than in the runs before commit 2ac73b4, because those
runs ended 50 ps before the end of its eight-cycle average.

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
inside its window. The agreement of those runs summed eleven errors with the placed edge.

Over the ten cycles after the placed edge, as the row defines it, the loop bench at
fast_hot_low gave 6.5% with lock on attempt 9 of the loop bench datasheet (section 7.1) and
10.79% with lock on attempt 10 (commit cb76380, folder /tmp/runs/lead/loop_fhl10). That run
aligned the settling run in three runs, raised lock at cycle 142, placed the transistor
run's first error at 19.50 ps, and its transistor run passed the count, period, gain and
fall rules (fall 14.95 ps against 19.41 ps predicted), in 2214 CPU s.

4. Misses
=========

The following cases miss a row at a crossing:

* the quadrature at every crossing in the run of commit 7c65499, worst of three samples
  6.37, 3.33, 3.72 and 3.79 deg at slow_cold, fast_hot_low, typ_wcs and typ_bcs, and
  45.85 deg worst of 30 samples at slow_cold in the earlier run of commit 1d77717, where the
  divider nearly fails in one sample (crossing_slow_cold_quad on signoff/pending for the
  low-supply crossings, while the typical crossings miss as lesca:spec:quadrature does at
  typ),
* the agreement of the loop bench at slow_cold and fast_hot_low, 31.5% and 27.1% against 20%
  in the runs after the alignment repair, which summed eleven errors. Over the ten cycles
  that define the row, fast_hot_low meets it at 10.79% (section 3.9), and slow_cold has not
  been run on the ten cycles. The row misses at the slow sign-off corner
  (lesca:spec:model_agreement on signoff/pending).

The settled read of the dco bench at fast_hot_low, which missed at 0.286 MHz on the
schematic (crossing_fast_hot_settled, since taken off signoff/pending), meets its row on the extracted
core at 0.106 MHz (section 3.5). No figure of the startup, bank, stress, div16 or bbpd bench
misses its limit at a crossing, in the runs without mismatch or in the mismatch samples that
were run. The quadrature row was judged on 30 samples at slow_cold in the earlier run and on
three at every crossing in the run of commit 7c65499 (section 3.6).

5. Not run
==========

Every bench of the sign-off has now run at the four crossings, apart from the power bench,
whose row is stated at the typical corner.
