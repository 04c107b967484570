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
   Band search          lesca_pll at fixed codes, 4.5 ns    Warm band and integral (loop.find_band),
                        on the settled swing                and the DCO table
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
and fine 32 read from 12 ns, as described in the loop bench section. The model and loop
modes make the same block runs up to the noise sources, which only model mode makes.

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
difference, taken back to zero, gives the time at which the step acts. The swing's
settling after the .ic kick is the same in all three runs, so it drops out. The band delay
is found in the same way.

The start-up time runs from DCO_EN at 1 ns, with the bias already settled, until the
differential swing first reaches half of the swing of the fixed-code run. The startup
bench times the swing to 90% of its final value from a supply ramp. The definition here
is shorter because the whole settling cost 177 CPU seconds (see the failure notes), and
the model needs only the start to fall inside the sequencer's 0.3 us DCO wait.

2. DCO table
============

The model takes the frequency of every band at fine 0 and fine 64. The warm band keeps its
simulated ends, and the other bands come from a tank fit to every point that the band
search read. The fit is linear in 1/f², since the tank capacitance is linear in the
switched units:

    1/f² = 4 π² L (C0 + n_band Cb + n_fine Cf)

The search reads band 16 at fine 32 and both fine ends and one inner code of the warm band,
so the fit has two bands. When the search reads one band only, both ends of band 10 are
read as well. The fit at typ is given below, for the 1.5 nH coil.

.. table:: Tank fit at typ (schematic, model bench at typ, commit 8ca7c5e)

   ==============================  ==================
   Term                            Value
   ==============================  ==================
   C0                              1352.96 fF
   Cb, a band step                 19.250 fF
   Cf, a fine unit                 0.6429 fF
   Worst residual of the fit       0.571 MHz (band 14, fine 41)
   ==============================  ==================

Before commit bd237be the bench also read both fine ends of bands 0 and 31, and fitted the
table to those and the warm band. Those reads served only the fit away from the target
and a check of it, so they are no longer made. On the reads of the run at commit 291f181
the present fit lies within 1.5 MHz of band 0's reads and 5.1 to 6.7 MHz above band 31's,
about a third of a band step, and 1.9 to 2.6 MHz above the old fit at bands 13, 15 and 16
next to the warm band. The logic's band search decides those bands far from 3.2 GHz, and
the loop locks in the warm band, whose ends are read. The worst noiseless lock time on the
two tables was 13.829 and 13.824 us (model, typ parameters of commit 291f181).

The fine bank's sign is taken as the reads show it. A bank whose fine code 64 raises the
frequency is searched with the signed chord, its fit has a negative Cf, and every band of
its table rises with the fine code (section 8).

3. Parameters
=============

The parameter file written at typ is given below without its band lines. It was made by
``signoff sim signoff/lesca.toml model --corner typ`` on commit 8ca7c5e, and every value
comes from the schematic runs above. The noise sources are estimates from simulated
sensitivities and device noise (the impulse sensitivity of the tank, pushing and .noise),
since ngspice has no periodic noise analysis.

.. table:: Model parameters at typ (schematic, commit 8ca7c5e)

   =================  ==============================  ========================================
   Key                Value                           Source
   =================  ==============================  ========================================
   warm band          14, integral 42.35              Band search
   fine gain          -0.630 MHz a unit at band 14    Band 14 at fine 0 and 64
   fine_delay_s       407.7 ps                        175 ps logic and bridge, 232.7 ps response
   band_delay_s       2512 ps                         175 ps logic and bridge, 2337 ps response
   feedback_delay_s   362.4 ps                        Divider run
   reference_delay_s  104.6 ps                        Detector run
   balance_s          3.19 ps                         Balance point
   decision_s         289.5 ps                        Detector run
   startup_dco_s      23.55 ns                        Start-up run
   fm dco_core        0.822 Hz²/Hz + 444 Hz²          Tank and pair noise
   fm dco_tail        0.511 Hz²/Hz + 1.34e7 Hz²       Tail and bias noise
   tj refbuf          50.9 fs                         Reference buffer edge noise
   tj dividers        67.8 fs                         Divider edge noise
   tj bbpd            71.2 fs                         Detector input noise
   =================  ==============================  ========================================

The fine step of 16 units gave -0.570 MHz a unit, 9% below the gain from the fine ends of
the band.

4. Model runs
=============

The model (build/model/lesca_model) runs the logic as Verilated from the same RTL as the
chip. Every run has a fixed seed. The runs are listed below.

.. table:: Model runs of the bench

   ===============  =====================================================================
   Figure           Runs
   ===============  =====================================================================
   lock_time_us     Eight cold starts from reset, start phases 0 to 7/8 of the reference
                    period, 4000 cycles each, with the noise off, and the same eight with
                    every source on. The worse of the two sets' worst.
   jitter_ps        Warm starts at 16 positions across one fine unit, 205,000 cycles each
                    with every source on. The first 5000 cycles are dropped, and the
                    output record is integrated from 10 kHz to 50 MHz from its Welch
                    spectrum. The worst of the 16.
   jitter_NAME_ps   The same run at the worst position with source NAME alone on.
   bandwidth_mhz    Sixteen reference phase modulations from 100 kHz to 20 MHz, 52,000
                    cycles each with every source on, the first 2000 dropped, made once
                    at 1 ps and once at 0.25 ps. The gain from reference to output phase
                    is fitted at the modulation frequency, and each bandwidth is the first
                    fall below -3 dB, by interpolation of dB against log frequency. The
                    row takes the one farther from 2 MHz in octaves.
   spur_dbc         Disturbance waveform of the transistor run, no model run.
   ===============  =====================================================================

The lock time is the first time after which the lock output stays high and the model's
own time error at the detector stays within 5 ps to the end of the run, or the run length
when that never happens. Both sets' worst are printed with their start phase
(lock_time_noiseless_us and lock_time_noise_us), and lock_time_us is the worse of them.
The lock times fall in steps of about 0.64 us (64 reference cycles), and a change of a
parameter well inside its accuracy can move start phases by a step. Moving the balance
point by 0.78 ps in the typ parameters of commit 291f181, with the table of section 2,
moved the noiseless worst from 13.82 to 13.18 us.

The positions put the loop's balance at the whole unit below the warm integral and at
1/16 unit steps above it. Each warm run starts from its position's integral, and its
table is moved by the target offset (--target-offset-hz) that puts 3.2 GHz there on the
chord of the warm band. Each position is printed as jitter_posNN_ps, and the worst as
jitter_worst_position (in units above the whole unit), jitter_worst_integral and
jitter_worst_offset_khz. The runs by source and the noiseless run
(deterministic_jitter_ps, from the delta-sigma quantisation and the bang-bang limit cycle
alone, which is not random jitter) are made at the worst position.

A bang-bang detector's gain falls as its input grows, and in lock the detector sees about
0.15 ps rms in the model, so a 1 ps modulation gives a bandwidth well below the
small-signal one that shapes the loop's noise. Each stimulus prints its bandwidth and its
peaking, the largest gain of its transfer in dB (bandwidth_1ps_mhz, peaking_1ps_db,
bandwidth_0p25ps_mhz and peaking_0p25ps_db). Before the whole CI run of this change the row
took the 1 ps figure alone, which is not the defined figure (design review, DR-47).

A warm run whose lock output is low in any analysed cycle, or whose output has no edge
there, gives no figure. The bench then prints the reason on stderr and leaves out the
jitter figures or the bandwidth, so that their rows fail, and goes on with the others.

5. Figures
==========

The figures below come from the model, with its parameters from schematic transistor runs
at the corner. Each was made by ``signoff sim signoff/lesca.toml model --corner CORNER
-j 1``. The column typ before is the whole-cycle modulator on commit 1d77717. The other
columns are the half-step modulator (loop logic datasheet, section 3.7), all three on commit
2930460.

.. table:: Model figures (model, parameters from the schematic)

   =========================  ============  ==========  =========  =========  =========
   Figure                     Row           typ before  slow       typ        fast
   =========================  ============  ==========  =========  =========  =========
   lock_time_us               at most 20    14.46       14.46      15.74      13.82
   lock_time_noiseless_us     none          13.19       14.46      13.82      13.19
   lock_time_noise_us         none          14.46       12.55      15.74      13.82
   jitter_ps                  at most 1.5   1.021       0.442      0.503      0.547
   jitter_worst_integral      none          42.00       35.00      42.00      43.00
   jitter_dco_core_ps         none          1.088       0.495      0.547      0.589
   jitter_dco_tail_ps         none          1.051       0.492      0.536      0.568
   jitter_refbuf_ps           none          0.956       0.433      0.482      0.521
   jitter_dividers_ps         none          0.946       0.428      0.478      0.520
   jitter_bbpd_ps             none          0.943       0.419      0.477      0.521
   deterministic_jitter_ps    none          0.964       0.441      0.484      0.522
   spur_disturbance_dbc       none          -66.64      -73.30     -66.64     -76.10
   spur_half_step_dbc         none          –           -54.76     -53.96     -53.31
   spur_dbc                   at most -40   -66.64      -53.79     -52.15     -52.70
   bandwidth_mhz              1 to 4        3.177       3.203      3.376      3.691
   cpu_s                      none          521.4       483.5      491.2      528.1
   =========================  ============  ==========  =========  =========  =========

Every row is met at the three corners, and so is the stretch row of 1.0 ps, with 0.442,
0.503 and 0.547 ps at the worst position at slow, typ and fast. The worst position is still
a whole unit, where the time error now moves on a grid of half a unit step (0.98 ps at typ)
in place of a whole one. The noiseless jitter there, 0.44 to 0.52 ps, is close to the jitter
with every source on, so most of it is the pattern and not device noise. The bound of the
modulator's line at f_ref (spur_half_step_dbc, noise sources and reference spur of the
model, section 5) is -54.8 to -53.3 dBc, and with the disturbance added in phase the spur
stays inside -40 dBc by 12.1 dB at every corner. The row's spur_dbc is that sum. The runs
of the table printed the sum as spur_with_half_step_dbc and the disturbance alone as
spur_dbc, and the bench now prints the disturbance as spur_disturbance_dbc and the sum as
spur_dbc, with the same values.

The bandwidth rose from 3.18 to 3.38 MHz at typ, and is 3.69 MHz at fast against 3.25 MHz in
the whole-cycle run of commit 8ca7c5e, 0.31 MHz inside the row's 4 MHz. The half steps leave
the loop's latency as it was. A bang-bang detector's gain falls as the rms error at its
input rises, so the smaller quantisation error raises the gain and with it the bandwidth.

The noisy cold start at phase 0 of the typ run locks at 15.74 us, against 14.46 us before.
Its time error left 5 ps for the last time at 14.59 us, in the tracking gear, and the lock
window rose about two windows later. The lock times fall in steps of 0.64 us, and the other noisy
starts at typ gave 11.90 to 14.47 us.

The phase noise by source at the worst position (doc/img/phase_noise_typ.png) and the eight
noiseless cold starts (doc/img/cold_start_typ.png) were drawn from the typ run of commit
8ca7c5e, with the whole-cycle modulator, by ``make model-plots`` (tools/model_plots.py),
with the run named in their titles. They have not been drawn again.

6. Jitter against fine position
===============================

6.1 Positions
-------------

The jitter of each position is given below, from the same runs as section 5. Position 0 is
the whole unit below the warm integral, 35 at slow, 42 at typ and 43 at fast.

.. table:: Jitter against fine position in ps (model, parameters from the schematic)

   ========  ===========  ===========  ===========  ===========
   Position  typ before   slow         typ          fast
   ========  ===========  ===========  ===========  ===========
   0/16      1.021        0.442        0.503        0.547
   1/16      0.631        0.306        0.328        0.366
   2/16      0.586        0.334        0.361        0.388
   3/16      0.588        0.313        0.337        0.364
   4/16      0.596        0.301        0.326        0.354
   5/16      0.592        0.312        0.336        0.361
   6/16      0.578        0.316        0.347        0.375
   7/16      0.585        0.292        0.314        0.347
   8/16      0.590        0.384        0.454        0.504
   9/16      0.586        0.293        0.315        0.347
   10/16     0.578        0.316        0.347        0.375
   11/16     0.592        0.311        0.333        0.359
   12/16     0.596        0.300        0.324        0.354
   13/16     0.589        0.314        0.338        0.364
   14/16     0.586        0.334        0.361        0.388
   15/16     0.629        0.306        0.328        0.367
   ========  ===========  ===========  ===========  ===========

With the whole-cycle modulator the jitter stayed within 2% of its median from 2/16 to 14/16
and rose on both sides of a whole unit. With the half steps the whole unit and the half unit
(8/16) stand out, since a half unit also puts the edge on a grid, of a quarter unit step.
The model's modulator and logic are those of the RTL, so the worst position is the design's,
not the bench's.

6.2 Modulator attempts
----------------------

Each attempt below was built into the model from a copy of the RTL and run over the 16
positions with the typ parameter file of the bench run of commit 1d77717. The runs were made
outside the bench with the bench's own command lines (205,000 cycles, seed 1, every source
on, the first 5000 cycles dropped), and the first row reproduces that bench run's figures to
the fourth digit. The noiseless column is the same run at position 0 with the noise off. The
CPU is that of the 16 model runs and their integration.

.. table:: Modulator attempts at typ (model, parameters from the schematic)

   ===  ===================================  ==========  ==============  ==========  =====
   No.  Modulator                            Worst (ps)  Other 15 (ps)   Noiseless   CPU s
                                                                         0/16 (ps)
   ===  ===================================  ==========  ==============  ==========  =====
   1    First order, whole cycle, one LSB    1.021       0.578 to 0.631  0.964       38
        of dither (commit 1d77717)           at 0/16
   2    First order, whole cycle, threshold  1.011       0.637 to 0.697  0.953       39
        dither uniform over ±1/4 unit        at 0/16
   3    Second order (MASH 1-1), whole       0.986       0.753 to 0.811  0.835       38
        cycle, one LSB of dither             at 0/16
   4    Two half steps, falling step first,  0.493       0.307 to 0.445  0.483       41
        one LSB of dither                    at 0/16
   5    As 4, threshold dither uniform over  0.477       0.338 to 0.460  0.455       40
        ±1/4 unit                            at 0/16
   6    Two half steps, rising step first,   0.503       0.314 to 0.454  0.484       38
        one LSB of dither (taken)            at 0/16
   ===  ===================================  ==========  ==============  ==========  =====

Attempts 2 and 3 show that neither a stronger dither nor a higher order helps at a whole
unit. With a code held for a whole cycle and a whole-unit target, every code sequence leaves
the feedback edge on a grid of one unit step (1.95 ps at typ), and the loop's error jumps
between two grid points for several cycles (see the failure note on the modulator pattern at
a whole fine unit). The second order also doubles the quantisation noise at every other
position. Holding each code for half a cycle halves the grid, and attempts 4 to 6 give about
half the worst-position jitter.

Attempt 6 was taken. It applies a level on the same rising edge as before, so the loop
latency and the arrival of a warm band and integral on one edge stay as they were, and it
costs 0.01 ps against attempt 4. The threshold dither of attempt 5 gained 0.03 ps but made
the code change by two units between whole cycles about 40 times as often (9074 against 228
times in the 200,000 cycles at position 0). With one LSB of dither the two halves of a cycle
never differ by more than one unit, which bounds the line at f_ref. A
first layout of attempt 6, with a whole quantiser on each half-cycle path, gave -0.64 ns of
setup slack at slow with the 5% derate in ``make logic-timing``, and the taken one sums both
steps before the rising edge and gives +1.47 ns (loop logic datasheet, section 3.7). A
modulator clocked from a faster clock was not tried, since the logic has only clk_ref, and a
second clock would need its own crossing, its own timing and a second clock input to the
model and to the co-simulation wrapper.

7. CPU
======

The CPU of each part, as the bench prints it, is given below for the run before these
changes (commit 291f181) and after them (commit 8ca7c5e), both at typ. The machine was
shared with other benches, and the same transistor runs took up to 40% more CPU in the
later run (the balance and detector runs, whose decks did not change, took 61.9 and
86.7 s), so the parts that changed are compared by their own runs below.

.. table:: CPU seconds of the model bench at typ

   ========================  ============  ============
   Part                      291f181       8ca7c5e
   ========================  ============  ============
   DCO reads                 242.3         190.0
   Balance and detector      61.9          86.7
   Divider                   15.8          15.9
   Code steps                75.8          85.7
   Start-up                  28.3          33.2
   Noise sources             118.1         77.2
   Disturbance               128.2         136.3
   Model runs                28.9          100.3
   Total (cpu_s)             699.3         725.3
   ========================  ============  ============

The slow and fast runs of section 5, made two at a time, took 755.2 and 785.9 CPU s. Each
run was kept only where a row's figure reads it. The changes are listed below.

.. table:: Runs dropped, shortened or added

   ===================================  ==========================================  ==========
   Run                                  Change and reason                           CPU s
   ===================================  ==========================================  ==========
   Bands 0 and 31 at fine 0 and 64      Dropped. They served the fit away from      -70
                                        the target and its check (section 2).
   Impulse sensitivity transient        Kicks 2 1/24 cycles apart in place of       -35
                                        4 1/24, 29 ns in place of 44 ns. The
                                        jitter moved by 0.5% at most over the
                                        16 positions (noise sources and
                                        reference spur of the model,
                                        section 2.1).
   Jitter at 15 more positions          Added (section 6).                          +28
   ===================================  ==========================================  ==========

The rows' figures at typ were held against the run of commit 291f181 and the run of
commit bd237be, which had the positions but not the shorter transient: the lock time within
one step (0.64 us), the jitter of every position within 2%, the spur
unchanged and the bandwidth within 0.1% (3.179 and 3.180 MHz). The jitter runs were not
shortened. A run of 136,072 cycles, one Welch segment of 2^17 samples at the 10 kHz lower
limit, moved the jitter of two positions by 3.7% and 3.0%. The 16 modulation runs take
about 6 s in all, so they were left as they were.

With the strobe buffer drawn as one instance a device (lesca_cml2cmos datasheet section),
every run of lesca_pll got lighter. The bench at typ on commit 6a823a4 took 506 CPU s on a
lightly loaded machine: DCO reads 122.9 s, balance and detector 55.8 s, divider 8.3 s, code
steps 60.8 s, start-up 24.6 s, noise sources 74.1 s, disturbance 99.7 s and the model runs
about 60 s.

The noise sources and the disturbance run are now made after the noiseless cold starts, and
only where every one of them settles. A start that never settles gives the run length,
whatever the noisy starts give, and a loop that does not settle has no lock in which to take
the jitter, the bandwidth or the reference spur. Their runs are then left out, and their
rows fail for want of a figure. This is what keeps the varactor-inverter fault's three
reruns within CI (section 8).

The bench stays over its 6 CPU minutes. The parts that it shares with the loop bench, whose
warm band and integral must stay as they are, take about 355 s of the 699 s on their own
(the band search with its settled swing 173 s, balance and detector 62 s, divider 16 s,
code steps 76 s and start-up 28 s). The disturbance run needs its three reference periods,
since the first two periods of the run of commit 291f181 read the repeating waveform at
-55.7 dBc against -70.9 dBc from all three.

The detector's buffer delay and decision runs (the probe at the nominal edge and the runs 10
ps either side of the balance point) stop 300 ps after the sampler fires, as the bisection
runs do, in place of running to the capture 5 ns later. Both decision times and the buffer
delay came out the same to the digits printed, and the three runs took 8.6, 9.0 and 8.4 CPU
s in place of 14.9, 15.9 and 17.9 s at typ, slow and fast (standalone, commit 219a05b
against commit 4aa40b1, schematic). This saves about 23 CPU s over the three corners in
each of the model bench, the loop bench and the varactor-inverter fault's reruns (failure
note on CI close to its CPU limit).

The bench reads back 54 model records a corner, 22 of them of 205000 cycles. Read field by
field, such a record took 2.1 s, twice the model run that wrote it, so a record of digits,
signs, points, exponents and commas alone is now parsed whole by NumPy, with an empty field
between two commas read as NaN. A record with any other character, a blank last field, a
NaN outside the blank columns or a number too large for a float is read field by field as
before, so its error still names the line and column. The whole parse gives the same
arrays on a 205000-cycle jitter record of the typ run and reads it in 0.9 s. The bench took
575, 588 and 653 CPU s at typ, slow and fast in the whole CI run of commit 72f9d61, against
670 s at typ for commit 2970623 (signoff sim).

8. Reversed fine gain
=====================

A varactor unit whose driver loses its inverter raises the frequency as its fine code
rises. The model bench measures such a bank as it behaves: the band search runs on the
same reads with the chord of either sign, the table rises with the fine code, and the
cold starts run through the Verilated logic as for any other table. A start that never
settles within 5 ps gives the run length, 40 us, as its lock time. The warm runs keep
their lock output low, so the bench leaves out the jitter and bandwidth figures with the
reason on stderr and exits 0 (and now stops before those runs, section 7). The loop bench still stops at such a bank in its band
search.

The fault tests/faults/varactor_inverter.patch takes the inverter out of lesca_varactor,
so that D drives the varactor channels with no inverter. Sign-off plants it and expects
the lock_time row to fail. Its runs, made by ``signoff run signoff/lesca.toml --only
faults -j 2`` on commit 8ca7c5e, are given below. The lock_time row failed at all three
corners, and each run exited 0 with the jitter and bandwidth figures left out. That
sign-off run also runs every bench of the specification without the fault, which is most
of a whole CI run, and it was stopped once the fault's runs had ended, so it printed no
verdict of its own on the catch. Without the fault the row is met at the three corners (section 5).

.. table:: Model bench with the varactor-inverter fault (model, parameters from the schematic)

   =========================  ===========  ===========  ===========
   Figure                     slow         typ          fast
   =========================  ===========  ===========  ===========
   warm_band                  9            14           20
   warm_integral              33.25        26.38        25.11
   fine_gain_mhz              +0.659       +0.702       +0.738
   fine_delay_ps              172.9        163.8        152.4
   lock_time_us               39.999       39.999       39.999
   spur_dbc                   -71.66       -69.28       -74.35
   cpu_s                      625.3        689.0        651.1
   =========================  ===========  ===========  ===========

The fine delay is shorter than in the design, since the driver's inverter no longer
stands between D and the varactors.

Since then the bench stops after the noiseless cold starts where one never settles (section
7). The patched copy of commit cc66d5a, run by hand at typ (``signoff sim signoff/lesca.toml
model --corner typ -j 1``), printed lock_time_us 39.9987 against 20, left out the noisy
starts, the noise sources, the disturbance run, the jitter, the bandwidth and the spur, and
took 232 CPU s.

9. Results of the whole CI run of commit ca241f2
================================================

The last run of the bench at all three corners in CI, before the changes above, gave the
figures below (model, parameters from the schematic). Its jitter was taken at the warm
integral alone and its lock time from the noiseless set.

.. table:: Model figures of the CI run of commit ca241f2

   =========================  ==============  =========  =========  =========
   Figure                     Row             typ        slow       fast
   =========================  ==============  =========  =========  =========
   lock_time_us               at most 20      13.83      14.46      13.82
   lock_time_noise_us         none            13.82      13.19      13.83
   jitter_ps                  at most 1.5     0.597      0.530      0.662
   deterministic_jitter_ps    none            0.582      0.510      0.608
   spur_dbc                   at most -40     -67.37     -68.68     -67.67
   bandwidth_mhz              1 to 4          3.18       2.72       3.25
   cpu_s                      none            655.3      609.3      674.3
   =========================  ==============  =========  =========  =========

10. Tracking gains from both stimuli
====================================

On the gains of the first cut (KP_TRACK 32 LSB, Ki shift 5) the sixteen modulation runs of
the whole CI run of commit d94af01 gave 3.43, 3.23 and 3.72 MHz at typ, slow and fast under
1 ps, and 8.77, 10.53 and 9.11 MHz under 0.25 ps, outside the row's 4 MHz (the model of
that commit on the CI run's parameter files, run by hand). A trial of the same runs with the
gains built into the model, on those parameter files, gave the figures below. Ki is one LSB
in each, since a tracking Kp below 32 LSB has no integral path at a shift of 5.

.. table:: Trial of tracking gains on the parameter files of commit d94af01 (model)

   ==========  ========  ====================  ====================  ======================
   KP_TRACK    Ki shift  1 ps, MHz             0.25 ps, MHz          Largest gain, 0.25 ps
               (Ki)      typ / slow / fast     typ / slow / fast     (linear)
   ==========  ========  ====================  ====================  ======================
   32          5 (1)     3.43 / 3.23 / 3.72    8.77 / 10.53 / 9.11   1.30 to 1.34
   14          3 (1)     1.71 / 1.66 / 1.81    3.74 / 3.93 / 3.79    1.48 to 1.51
   12          3 (1)     1.57 / 1.54 / 1.65    3.28 / 3.45 / 3.35    1.62 to 1.66
   11          3 (1)     1.51 / 1.48 / 1.58    3.03 / 3.22 / 3.12    1.72 to 1.77
   10          3 (1)     1.46 / 1.43 / 1.53    2.85 / 3.00 / 2.92    1.82 to 1.88
   ==========  ========  ====================  ====================  ======================

The bandwidth follows Kp under both stimuli, and the peaking rises as Kp falls towards Ki.
KP_TRACK 12 with a Ki shift of 3 keeps both figures inside 1 to 4 MHz with 0.2 octave to
spare under 0.25 ps and 0.6 octave under 1 ps, where 14 leaves 0.02 octave at slow. The
worst jitter over the 16 positions on the same files was 0.475, 0.428 and 0.529 ps at typ,
slow and fast with KP_TRACK 12, against 0.504 ps at typ with the first cut, and the cold
starts locked at the same times. A shift of 3 applies to every gear and gave gear 1 four
times its Ki, which overshot in the ten-cycle transistor run at fast (loop bench datasheet,
section 7). The logic therefore keeps the shift at 5 and holds Ki at one LSB at least for a
nonzero Kp, which gives the tracking gear the same Kp and Ki as the trial (lesca_ctrl
datasheet, section 3.7).

The bench itself was then run on these gains, with the warm band at the fine step run's
gain (section 3), by ``signoff sim signoff/lesca.toml model --corner CORNER`` on the working
tree of commit c6ca1ff, whose model-mode code it holds. Its figures are given below
(model, parameters from the schematic).

.. table:: Model figures on KP_TRACK 12 with Ki held at one LSB (commit c6ca1ff)

   =========================  ==============  =========  =========  =========
   Figure                     Row             typ        slow       fast
   =========================  ==============  =========  =========  =========
   lock_time_us               at most 20      12.24      15.57      12.24
   jitter_ps                  at most 1.5     0.453      0.387      0.491
   deterministic_jitter_ps    none            0.459      0.406      0.492
   spur_dbc                   at most -40     -52.28     -52.65     -52.49
   bandwidth_1ps_mhz          none            1.511      1.439      1.559
   peaking_1ps_db             none            2.70       2.31       2.67
   bandwidth_0p25ps_mhz       none            3.183      3.054      3.221
   peaking_0p25ps_db          none            4.24       4.35       4.19
   bandwidth_mhz              1 to 4          3.183      3.054      3.221
   cpu_s                      none            532.3      476.6      531.3
   =========================  ==============  =========  =========  =========

Every row is met at the three corners under both stimuli. The 0.25 ps figure lies farther
from 2 MHz at every corner and is the row's figure. The worst jitter position is the whole
unit at every corner, and the noiseless run there gives about the same jitter, so the
figure is mostly the modulator's pattern. The jitter and bandwidth are estimates from
simulated sensitivities and device noise. The whole CI run of commit 483407f gave the same
figures to the digits of the table, with the bench at 635, 549 and 620 CPU s.
