.. ==========================================================================
.. model_bench.rst  model bench, block runs and loop figures
.. ==========================================================================

===========
Model bench
===========

1. Design
=========

The model bench (benches/model.py, bench model) measures the blocks on transistors at the
corner of the run, writes the model's parameter file from those figures, and then runs
the loop model for the lock time, jitter, spur and bandwidth rows. Every parameter comes
from a schematic run made by the bench itself, and no result is shared with another
bench. The same block runs also open the loop bench (``benches/model.py loop``, bench loop),
which then makes the settling and transistor runs and the model's replay of the transistor
run instead of the model runs of section 4 (loop bench section). The runs are listed below
in the order in which they are made.

.. table:: Transistor runs of the model bench

   ===================  ==================================  ==========================================
   Run                  Blocks                              Gives
   ===================  ==================================  ==========================================
   Band search          lesca_pll at fixed codes, 4.5 ns    Warm band and integral (loop.find_band)
                        on the settled swing
   DCO table            lesca_pll at fixed codes, 4.5 ns    Bands 0 and 31 at fine 0 and 64
   Balance point        lesca_refbuf, lesca_div16,          Balance point (loop.balance_point,
                        lesca_bbpd                          15 runs)
   Detector             the same, bbpd bench deck           Reference buffer delay, decision time
   Divider              lesca_div2, two lesca_cml2cmos,     Feedback delay
                        lesca_div16, lesca_bbpd             (loopsettle.measure_divider)
   Code steps           lesca_pll at fixed codes,           Fine and band delays
                        5.5 and 7.5 ns
   Start-up             lesca_pll from DCO_EN               DCO start-up time
   Noise                lesca_pll and its blocks            fm and tj sources (noise.sources)
   Disturbance          lesca_pll at the warm codes         Reference spur (spur.disturbance)
   ===================  ==================================  ==========================================

The fixed-code runs start on the settled swing of the corner, from an 18 ns run at band 16
and fine 32 read from 12 ns, as described in the loop bench section. In loop mode the DCO
table is fitted to the band search's reads alone and bands 0 and 31 are not read, since the
replay stays in the warm band.

The feedback delay is the sum of two figures of the divider run, from a rising DCO zero
crossing to STB0 rising and from STB0 rising to OUT of lesca_div16 rising, which is the
detector's D input. The reference delay is REFIN to CK of the detector, both at VDD/2.
The decision time is the slower of Q and QB rising from CK, with the feedback 10 ps either
side of the balance point.

The fine delay is the logic's clock-to-output as the d_cosim loop decks take it (150 ps,
plus half of the 50 ps bridge edge) and the response of the varactor drivers and tank.
The response comes from three runs of lesca_pll at the warm band with bit 0 cleared. The
first holds its codes, the second turns 16 more fine units on at 1.5 ns with a 50 ps edge
through 50 ohm, and the third turns band bit 0 on at the same time. Each step run is
compared with the first crossing by crossing, and a line through the growing time
difference, taken back to zero, gives the time at which the step acts. The swing's settling after the .ic kick
is the same in all three runs, so it drops out. The band delay is found in the same way.

The start-up time runs from DCO_EN at 1 ns, with the bias already settled, until the
differential swing first reaches half of the swing of the fixed-code run. The startup
bench times the swing to 90% of its final value from a supply ramp. The definition here
is shorter because the whole settling cost 177 CPU seconds (see the failure notes), and
the model needs only the start to fall inside the sequencer's 0.3 us DCO wait.

2. DCO table
============

The model takes the frequency of every band at fine 0 and fine 64. Bands 0, 31 and the
warm band are simulated at both fine ends, and a tank fit gives the other bands. The fit
is linear in 1/f², since the tank capacitance is linear in the switched units:

    1/f² = 4 π² L (C0 + n_band Cb + n_fine Cf)

The simulated bands keep their simulated values in the table. The fit is checked against
the band search's first read, band 16 at fine 32, which the fit does not use (a band of its
own is read when the search starts in a fitted band). The fit at typ is given below with
its residuals, for the 1.5 nH coil.

.. table:: Tank fit at typ (schematic, signoff sim signoff/lesca.toml model --corner typ)

   ==============================  ==================
   Term                            Value
   ==============================  ==================
   C0                              1346.83 fF
   Cb, a band step                 19.704 fF
   Cf, a fine unit                 0.6578 fF
   Worst residual of the fit       1.99 MHz (band 0, fine 0)
   Residual at band 16, fine 32    2.48 MHz
   ==============================  ==================

The residuals are about a tenth of a band step and bend the same way at both fine ends
(at typ below the fit at bands 0 and 31, above it at bands 14 and 16), so the capacitance
does not grow exactly linearly with the band code. The largest residual of the three
corners, 3.5 MHz at the check point at slow, is about 6 fine units, inside the 10 units
that the fine preset leaves at each side.

3. Parameters
=============

The parameter file written at typ is given below without its band lines. It was made by
``signoff sim signoff/lesca.toml model --corner typ``, and every value comes from the
schematic runs above. The noise sources are estimates from simulated sensitivities and
device noise (the impulse sensitivity of the tank, pushing and .noise), since ngspice has
no periodic noise analysis.

.. table:: Model parameters at typ (schematic)

   =================  ==============================  ========================================
   Key                Value                           Source
   =================  ==============================  ========================================
   warm band          14, integral 43.34              Band search
   fine gain          -0.640 MHz a unit at band 14    Band 14 at fine 0 and 64
   fine_delay_s       233.6 ps                        175 ps logic and bridge, 58.6 ps response
   band_delay_s       2589 ps                         175 ps logic and bridge, 2414 ps response
   feedback_delay_s   386.6 ps                        Divider run
   reference_delay_s  104.6 ps                        Detector run
   balance_s          3.19 ps                         Balance point
   decision_s         289.5 ps                        Detector run
   startup_dco_s      36.1 ns                         Start-up run
   fm dco_core        0.733 Hz²/Hz + 340 Hz²          Tank and pair noise
   fm dco_tail        165 Hz²/Hz + 3.18e8 Hz²         Tail and bias noise
   tj refbuf          50.9 fs                         Reference buffer edge noise
   tj dividers        68.7 fs                         Divider edge noise
   tj bbpd            71.2 fs                         Detector input noise
   =================  ==============================  ========================================

The fine step of 16 units gave -0.623 MHz a unit, within 3% of the gain from the fine
ends of the band.

4. Model runs
=============

The model (build/model/lesca_model) runs the logic as Verilated from the same RTL as the
chip. Every run has a fixed seed. The runs are listed below.

.. table:: Model runs of the bench

   ===============  =====================================================================
   Figure           Runs
   ===============  =====================================================================
   lock_time_us     Eight cold starts from reset, start phases 0 to 7/8 of the reference
                    period, 4000 cycles each, noise off. Worst of the eight.
   jitter_ps        Warm start at the warm codes, 205,000 cycles with every source on.
                    The first 5000 cycles are dropped, and the output record is integrated
                    from 10 kHz to 50 MHz from its Welch spectrum.
   jitter_NAME_ps   The same run with source NAME alone on.
   bandwidth_mhz    Sixteen reference phase modulations of 1 ps from 100 kHz to 20 MHz,
                    52,000 cycles each with every source on, the first 2000 dropped. The
                    gain from reference to output phase is fitted at the modulation
                    frequency, and the bandwidth is the first fall below -3 dB, by
                    interpolation of dB against log frequency.
   spur_dbc         Disturbance waveform of the transistor run, no model run.
   ===============  =====================================================================

The lock time is the first time after which the lock output stays high and the model's
own time error at the detector stays within 5 ps to the end of the run, or the run length
when that never happens. With every noise source on at typ, the error at the detector is
1.9 ps rms and 2.6% of the cycles lie beyond 5 ps (a warm model run of 40,000 cycles on
the typ parameters), so the lock time measures the run length. The row therefore takes
the noiseless cold starts, and the worst noisy one is printed as lock_time_noise_us.

The jitter of a source alone includes the loop's deterministic jitter from the delta-sigma
quantisation and the bang-bang limit cycle. The noiseless run gives that part alone as
deterministic_jitter_ps, which is not random jitter.

5. Figures
==========

The figures below come from the model, with its parameters from schematic transistor runs
at the corner. Each was made by ``signoff sim signoff/lesca.toml model --corner CORNER``.
These runs, and those of sections 2, 3 and 6, were made on the first cut of lesca_dco_tail
(10 kohm and 1 pF gate filter, mirror at L 0.26 um) and the first cut of the strobe path,
before the fixed-code runs started on the settled swing, before the 124 kHz gate filter
and the differential strobe buffers were merged and before noise.py moved its tail fit to
300 kHz to 3 MHz. They cannot be made again on the present source. The rows of the merged
design are given in the README results of commit 2089328.

.. table:: Model figures (model, parameters from the schematic)

   =========================  ==============  =========  =========  =========
   Figure                     Row             typ        slow       fast
   =========================  ==============  =========  =========  =========
   lock_time_us               at most 20      13.83      13.82      13.83
   lock_time_noise_us         none            38.49      28.42      38.51
   jitter_ps                  at most 1.5     1.830      1.225      1.926
   jitter_dco_core_ps         none            0.625      0.545      0.594
   jitter_dco_tail_ps         none            1.806      1.215      1.927
   jitter_refbuf_ps           none            0.619      0.546      0.595
   jitter_dividers_ps         none            0.617      0.547      0.597
   jitter_bbpd_ps             none            0.617      0.550      0.595
   deterministic_jitter_ps    none            0.618      0.543      0.591
   spur_dbc                   at most -40     -59.87     -63.45     -61.95
   bandwidth_mhz              1 to 4          1.224      1.472      1.210
   =========================  ==============  =========  =========  =========

The jitter row is missed at typ and fast. At typ the tail source alone gives 1.81 ps,
against 0.62 ps for the noiseless loop, so the tail and bias noise contributes about
1.7 ps where the budget allows 0.10 ps. Its white FM of 165 Hz²/Hz is about -101 dBc/Hz
at 1 MHz. The slow corner meets the row with 1.22 ps. The tail's gate filter and mirror
were redesigned after these runs (lesca_dco_tail datasheet), and the model bench on the
merged design gave 0.596, 0.573 and 0.647 ps at typ, slow and fast (README results of
commit 2089328).

A bank bit that turns on acts 2.4 ns after its code edge at typ, 3.1 ns at slow and
1.9 ns at fast, while a fine step acts after 39 to 59 ps. A band hop in the tracking gear
that moves the fine integral on the same edge therefore leaves the fine change acting
alone for about 2 to 3 ns, which the model carries through its band delay. A bit that
turns off is faster. A run of an earlier version of the bench at slow stepped bit 0 off
at band 9 and found 0.68 ns. The bench times the slower direction, and the model takes one
delay for both. At slow the band run's fit starts 0.4 ns after the step has acted, so its
band delay is the least certain of the three.

6. CPU
======

The CPU of each part of the runs is given below, as the bench prints it. The model's runs
take the rest of each total, 26 s at typ, 26 s at slow and 28 s at fast. The machine was
shared with other runs, and the same DCO decks took about 74 CPU s in an earlier run by
hand at typ against 102 s here.

.. table:: CPU seconds of the model bench

   ========================  =======  =======  =======
   Part                      typ      slow     fast
   ========================  =======  =======  =======
   DCO reads (7 runs)        101.8    77.9     63.2
   Balance and detector      71.8     61.0     59.9
   Divider                   10.2     8.8      9.6
   Code steps (3 runs)       73.4     63.8     70.5
   Start-up                  74.4     39.8     73.6
   Noise sources             115.8    100.6    106.5
   Disturbance               100.9    97.3     105.9
   Total (cpu_s)             574.6    475.3    517.1
   ========================  =======  =======  =======

The bench is over its 6 CPU minutes at every corner. The DCO reads, the balance and
detector runs, the noise sources and the disturbance take 390 CPU seconds at typ, more
than the budget before the code step and start-up runs are counted.

7. Results on the present design
================================

The figures and CPU below come from the model bench in the whole CI run of commit ca241f2
(``bash .ci/run`` on a clean clone), on the merged design with the 124 kHz tail filter, the
differential strobe path and the DCO reads landed on the tail diode's voltage (loop bench
datasheet, section 2). The loop figures are from the model, with its parameters from
schematic transistor runs, and the jitter is an estimate from simulated device noise and
sensitivities.

.. table:: Model figures of the present design (model, parameters from the schematic)

   =========================  ==============  =========  =========  =========
   Figure                     Row             typ        slow       fast
   =========================  ==============  =========  =========  =========
   lock_time_us               at most 20      13.83      14.46      13.82
   lock_time_noise_us         none            13.82      13.19      13.83
   jitter_ps                  at most 1.5     0.597      0.530      0.662
   jitter_dco_core_ps         none            0.581      0.514      0.609
   jitter_dco_tail_ps         none            0.589      0.517      0.657
   jitter_refbuf_ps           none            0.583      0.513      0.609
   jitter_dividers_ps         none            0.584      0.513      0.610
   jitter_bbpd_ps             none            0.584      0.515      0.609
   deterministic_jitter_ps    none            0.582      0.510      0.608
   spur_dbc                   at most -40     -67.37     -68.68     -67.67
   bandwidth_mhz              1 to 4          3.18       2.72       3.25
   =========================  ==============  =========  =========  =========

Every row of the model is met at the three corners, and the stretch row of 1.0 ps as well.
The noiseless loop gives 0.51 to 0.61 ps on its own, from the delta-sigma quantisation and
the bang-bang limit cycle, so each device source adds little above it. These figures are
taken at the warm integral of each corner alone, and the jitter depends on the fraction of
that integral (design review finding DR-37): the whole CI run of commit 6a35053, with warm
integrals about 0.2 unit lower, gave 1.036 ps at fast.

The CPU of the same runs is given below. The bench stays over its 6 CPU minutes.

.. table:: CPU seconds of the model bench in the CI run

   ========================  =======  =======  =======
   Part                      typ      slow     fast
   ========================  =======  =======  =======
   DCO reads                 229.5    202.4    230.5
   Balance and detector      56.8     59.3     60.7
   Divider                   15.6     16.7     16.3
   Code steps                70.3     77.1     76.7
   Start-up                  25.8     23.0     32.9
   Noise sources             103.7    96.8     101.4
   Disturbance               126.8    106.0    128.0
   Total (cpu_s)             655.3    609.3    674.3
   ========================  =======  =======  =======

The DCO reads took 299, 257 and 303 CPU s in the CI run of commit 306afb6, whose settled
swing came from a 40 ns run read over its last 10 ns. The present 18 ns run, read from 12 ns,
gives the same diode mean within 0.02 mV at typ, slow and fast.

The phase noise of the 3.2 GHz output by source (doc/img/phase_noise_typ.png) and the eight
noiseless cold starts (doc/img/cold_start_typ.png) are drawn from the typical model runs of
the same CI run by ``make model-plots`` (tools/model_plots.py), with the run named in their
titles. The phase noise is the model's estimate, averaged in 80 log-spaced bins of the
spectrum from which the jitter is integrated. The peaks near 1.6 and 25 MHz appear in the
noiseless run as well, so they come from the loop's own quantisation and not from device
noise.
