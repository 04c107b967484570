.. ==========================================================================
.. lesca_cml2cmos.rst  differential CML to CMOS strobe buffer datasheet
.. ==========================================================================

======================================================
lesca_cml2cmos, differential CML to CMOS strobe buffer
======================================================

1. Design
=========

lesca_cml2cmos turns one differential CML output of lesca_div2 into two complementary
rail-to-rail strobes. Two instances make the strobe path of lesca_pll. The one on I (IP, IN)
drives STB0 and STB180, and the one on Q (QP, QN) drives STB90 and STB270.

Each input is coupled through a 384 fF cap_cmim into an inverter whose gate is biased at its
own switching point by an rppd of about 4.2 kohm from its output. The coupling removes the
common mode of the divider output and the offset of the first inverter. A second inverter on
each side drives the strobe load, so OUTP is in phase with INP. Two cross-coupled inverters of
a quarter of the output stage's size join OUTP and OUTN, so that the two outputs switch
together and each edge is set by both sides of the path rather than by one chain.

Each transistor is drawn as one instance, its fingers given as m. The kit's mismatch models
(Common SG13 MOS models, MOS transistor section) draw the length and width of each instance
once, with 2 nm and 4 nm one sigma, on the instance's own l and w, while the threshold (3.9
mV um for NMOS, 2.2 mV um for PMOS) and mobility (0.5% um and 0.33% um) terms are divided by
the square root of m w l. With m the length and width draw is shared by all fingers and the
area terms take the whole device. With ng the kit takes w as the total width, so the width
draw is smaller, and it computes the junctions of fingers that share their diffusions (4.2
and 3.8 um2 of source and drain for 16 PMOS fingers of 1.25 um, against 6.8 um2 each for
sixteen separate instances). m was chosen because it keeps the junction areas, and with them
every nominal figure, of the separate instances it replaces. Its width draw acts on one
finger's width, which gives the 2 um NMOS fingers 0.2% of current against 0.05% with ng. A
PMOS at L 0.13 um changes its current by 2.1% for 2 nm while an NMOS changes by 0.2% (model,
typical, DC at \|VGS\| 1.2 V and \|VDS\| 0.6 V), so the length draw dominates the PMOS
spread at any width. The first stage's NMOS has L 0.26 um, which doubles its area for
threshold matching. Its threshold is 0.35 V against 0.46 V at 0.13 um, so it keeps most of
its drive.

These choices were checked in standalone decks of single devices at typical, which are not
project benches. At \|VGS\| and \|VDS\| of 0.6 V the first-stage PMOS (16 x 1.25/0.13 um)
gave a current spread of 2.2% one sigma as one instance with m or ng, against 1.1% as
sixteen instances (60 devices each, mismatch seed 7). Its drain presented 13.1 fF as sixteen
instances and with m, 11.2 fF with ng and the same total junction areas given, and 8.7 fF
with ng and the kit's own areas (AC at 1 GHz, device off, drain 1.2 V below the source).

The input bias settles with a time constant of about 1.8 ns after the clock starts. A
measurement of phase must wait about 7 ns.

2. Ports
========

The ports are those of the architecture, in this order. The buffer needs no bias current.

.. table:: Ports of lesca_cml2cmos

   =====  =====  ==========================================================
   Port   Dir    Meaning
   =====  =====  ==========================================================
   INP    in     CML input, AC-coupled
   INN    in     Complement of INP, AC-coupled
   OUTP   out    Strobe, rail to rail, in phase with INP
   OUTN   out    Strobe, rail to rail, in phase with INN
   VDD    in     Supply
   VSS    in     Ground
   =====  =====  ==========================================================

3. Sizes
========

The devices of one side are listed below, as fingers (m) times the width and length of one
finger. The other side is the same.

.. table:: Devices of lesca_cml2cmos, one side

   ===============  ============================  ==============================================
   Device           Size                          Reason
   ===============  ============================  ==============================================
   XCP              cap_cmim 16 x 16 um           384 fF against about 40 fF at the first gates
   XRP              rppd 0.5/8 um                 About 4.2 kohm, bias settles within 7 ns
   XNAP             NMOS 4 x 2/0.26 um            First stage, long for threshold matching
   XPAP             PMOS 16 x 1.25/0.13 um        First stage, switching point near 0.6 V
   XNBP             NMOS 4 x 5/0.13 um            Output stage, fanout near 2.5
   XPBP             PMOS 16 x 3.125/0.13 um       Output stage, 150 fF of strobe load
   XNXP             NMOS 2 x 2.5/0.13 um          Cross-coupling, a quarter of the output stage
   XPXP             PMOS 8 x 1.5625/0.13 um       Cross-coupling
   ===============  ============================  ==============================================

4. Results
==========

All figures come from the schematic with the kit's junction areas and the estimated wire
loads, in the quad bench (benches/quad.py). The bench drives lesca_div2 from a 3.2 GHz
differential sine of 0.35 V peak about VDD behind 150 ohm a side and biases it from
lesca_bias. Both buffers load the divider as in lesca_pll. Every strobe drives 100 fF of PHY
clock input and 10 fF of wire, all cap_cmim. STB0 clocks lesca_div16, released from reset
2 ns into the run, and the three other phases carry a 40 fF dummy for its clock input. One
source feeds every block through 1 ohm, as in lesca_pll. Zero-volt sources at the supply
pins of the divider, the strobe path and lesca_div16 give the power split.

The transient runs in steps of 8 ps, and the bench measures from 7.5 ns to 11.5 ns at
half the supply. error_deg is the worst
deviation from 90 deg of the eight spacings, STB0 to STB90 to STB180 to STB270 to STB0 for
the rising edges and the same for the falling edges, each averaged over the cycles.
duty_worst_pct is the duty cycle farthest from 50%. power_mw is the power of lesca_div2 and
the strobe path with its loads.

The quadrature row on the present netlist, with each device one instance, was run with
``signoff sim signoff/lesca.toml quad --corner typ -j 1 --samples 30`` (and slow, fast) at
commit 1d77717, after the attempts of section 5, whose sizes were not kept (schematic, step
8 ps). Every sample repeats the first runs on this netlist, at commits 8f7407b and 75cd4c3,
to the printed digit. The results are given below against the specification's limit of 2
deg, which every sample must meet. The CPU of the command is user and system time from
``/usr/bin/time``, with two such commands running at once.

.. table:: Quad bench with mismatch, one instance a device, 30 samples a corner

   =================================================  ======  ======  ======
   Figure                                             typ     slow    fast
   =================================================  ======  ======  ======
   error_deg, worst                                   4.15    4.61    3.81
   Sample of the worst                                7       10      3
   error_deg, median                                  2.62    2.71    2.28
   Samples above 2 deg                                21      21      19
   ngspice CPU a run, mean, s                         4.05    3.84    4.25
   Command CPU for the 30 samples, user and sys, s    127.0   120.4   132.0
   =================================================  ======  ======  ======

The row is missed at every corner, and by more than on the split netlist, since the kit now
draws the length of each PMOS once, as it would for the drawn device.

The error was divided between the blocks in copies of the quad bench's deck, which are not
project benches. Each copy ran the bench's deck and cells at the corner with the mismatch
seeds of samples 1 to 30, and read the waveforms with the bench's own measurement code. In
one set the devices of lesca_div2 were given mm_ok=0, and in the other those of both
buffers. With nothing switched off the copies give every sample of the table above. The
figure compared is the RMS deviation of the eight spacings from 90 deg over the 30 samples,
whose squares add when the sources are independent. The results are given below.

.. table:: Share of the blocks, 30 samples a corner, deg (schematic)

   ==========================  ========  ========  ========  =========  ==========  ==========
   Mismatch in                 RMS typ   RMS slow  RMS fast  Worst typ  Worst slow  Worst fast
   ==========================  ========  ========  ========  =========  ==========  ==========
   Every block                 1.63      1.60      1.39      4.15       4.61        3.81
   lesca_div2 and lesca_bias   0.71      0.59      0.75      2.11       1.82        1.83
   lesca_bias and the buffers  1.54      1.53      1.29      4.56       5.32        3.69
   ==========================  ========  ========  ========  =========  ==========  ==========

The buffers hold 89, 91 and 86% of the variance at typ, slow and fast, and the divider 19, 14
and 29% (lesca_div2 datasheet, section 4). The shares add to a little over 100% because
lesca_bias keeps its mismatch in both sets and the samples are few. Most of the error is a
skew between I and Q, taken as the mean of the Q edges less the mean of the I edges. With
every block's mismatch it has an RMS of 1.29 and 1.37 deg at typical on the rising and the
falling edges, and the difference between the two outputs of one buffer has 0.62 and 0.70
deg. The divider's part
of the skew moves the rising and falling edges together (correlation 0.99), so it is a delay
of the Q phases as a whole.

Within the buffers, the mismatch was switched on in one group of devices at a time, at
typical over samples 1 to 20, with the divider's mismatch off. The results are given below.

.. table:: Groups of buffer devices, typical, 20 samples, deg (schematic)

   ===============================================  =====  =====
   Devices with mismatch                            RMS    Worst
   ===============================================  =====  =====
   Every device of both buffers                     1.40   4.56
   Every PMOS                                       1.33   3.94
   Every NMOS                                       0.46   1.78
   First-stage PMOS (XPAP, XPAN)                    1.00   3.17
   Output PMOS (XPBP, XPBN)                         0.88   3.05
   First-stage NMOS (XNAP, XNAN)                    0.51   1.89
   Cross-coupled inverters                          0.12   0.32
   Coupling capacitors and bias resistors           0.24   0.70
   ===============================================  =====  =====

The PMOS carry almost all of the buffers' share, as the length draw of section 1 predicts.
Without mismatch the first stage receives 0.43 V peak-to-peak at its gate, and its output
swings from 0.13 to 1.09 V and crosses the output stage's switching point at 5.5 mV/ps. The
first stage takes 99 ps and the output stage 88 ps (typical). A PMOS current that is 2%
off in a stage of about 90 ps moves its edge by close to 2 ps, or about 1 deg, while the
budget of the strobe path allows each phase 0.6 ps one sigma.

The bench was also run at the slow, cold and the fast, hot, low-supply crossings of the
specification's ranges, with three samples each, by ``signoff sim
crossings/lesca_crossings.toml quad --corner slow_cold -j 1 --samples 3`` and the same with
``--corner fast_hot_low``, at commit 6457061 (schematic). Each command took about 13 CPU s.
The results are given below.

.. table:: Quad bench at the crossings, one instance a device, three samples, error_deg

   ====================================  ========  ========  ========
   Crossing                              Sample 1  Sample 2  Sample 3
   ====================================  ========  ========  ========
   slow_cold (slow, 1.14 V, -40 C)       1.31      3.17      6.37
   fast_hot_low (fast, 1.14 V, 125 C)    2.09      3.33      3.30
   ====================================  ========  ========  ========

The slow and cold crossing was run again with 30 samples. The worst sample there is set by
lesca_div2, whose bias leaves it close to failing at that crossing (block benches at the
corner crossings, section 3.6).

Without mismatch the one-instance netlist prints the same spacings, duty cycles, powers and
delay as the split netlist, to the last digit the bench prints (error_deg 0.104 deg,
duty_worst_pct 51.15%, power_mw 8.432 mW, 223.0 ps from CKP to STB0). Both were run with
``signoff sim signoff/lesca.toml quad --corner typ -j 1 --samples 0``, at commit 291f181 for
the split netlist and at commit 8f7407b. ngspice took 8.7 and 4.6 CPU s.

The rest of this section and section 5 were made on the earlier netlist, in which every
finger was a separate instance (the split netlist), and with the earlier step of 2 ps.
Section 6 compares the two steps.

The results without mismatch are given below. They were run with ``signoff sim
signoff/lesca.toml quad --corner typ --samples 0`` (and slow, fast).

.. table:: Quad bench without mismatch

   ===========================================  ======  ======  ======
   Figure                                       typ     slow    fast
   ===========================================  ======  ======  ======
   error_deg                                    0.105   0.405   0.348
   duty_worst_pct                               51.17   49.76   50.94
   power_mw (lesca_div2 and strobe path)        8.43    6.95    10.14
   Strobe path with its loads, mW               5.08    4.28    5.96
   lesca_div2, mW                               3.36    2.67    4.19
   lesca_div16, mW                              0.10    0.09    0.13
   Delay from CKP crossing to STB0 rising, ps   223     296     162
   ngspice CPU a run, s                         27.0    44.6    49.8
   ===========================================  ======  ======  ======

The strobe path's budget is 7.0 mW at typical with its loads, and it takes 5.08 mW. The
CPU figures were taken on a machine shared with other runs.

On the split netlist the quadrature row was run with ``signoff sim signoff/lesca.toml quad
--corner typ --samples 30`` and then ``--corner slow,fast --samples 30``. The results are
given below.

.. table:: Quad bench with mismatch on the split netlist, 30 samples a corner

   ====================================  ======  ======  ======
   Figure                                typ     slow    fast
   ====================================  ======  ======  ======
   error_deg, worst                      3.33    3.46    2.66
   error_deg, median                     1.18    1.53    1.12
   Samples above 2 deg                   5       6       3
   ngspice CPU a run, mean, s            34.5    30.1    31.7
   ====================================  ======  ======  ======

On the split netlist the row is missed at every corner. The first cut gave 7.12, 8.75 and
5.52 deg in the same row. At typical most of the error is a skew between the I and the Q
phases. Taken as the mean of the Q edges less the mean of the I edges, it has a standard
deviation of 0.87 deg over the 60 sets of spacings (rising and falling), and the rest of the
error is at most 1.6 deg.

The share of lesca_div2 and lesca_bias was taken from standalone runs of the typical quad
deck with the transistor mismatch of the two buffers switched off (mm_ok=0 on their devices)
and seeds 1 to 6, the same as samples 1 to 6 above. The results are given below.

.. table:: Share of the divider, typical, error_deg

   ====================================  =====  =====  =====  =====  =====  =====
   Seed                                  1      2      3      4      5      6
   ====================================  =====  =====  =====  =====  =====  =====
   Whole strobe path                     1.03   1.13   1.83   1.02   1.81   1.54
   Buffer transistors without mismatch   0.17   0.69   1.26   0.21   1.18   1.44
   ====================================  =====  =====  =====  =====  =====  =====

In these runs the error keeps the I to Q pattern, so the divider's own skew between I and
Q is now as large as the buffers' share or larger.

The bench was also run once at the two crossings that the specification's ranges allow,
with three samples each, by ``signoff sim signoff/lesca.toml quad --corner slow --at
temp=-40 --samples 3`` and ``--corner fast --at temp=125 --at vdd=1.14 --samples 3``. The
results are given below.

.. table:: Quad bench at the crossings, three samples, error_deg

   ====================================  ========  ========  ========  ==============
   Crossing                              Sample 1  Sample 2  Sample 3  Worst duty (%)
   ====================================  ========  ========  ========  ==============
   slow, 1.14 V, -40 C                   1.70      2.77      5.50      53.54
   fast, 1.14 V, 125 C                   1.03      1.01      1.03      50.75
   ====================================  ========  ========  ========  ==============

The slow and cold crossing is the worst case of the path. The inverters there run with
little overdrive about their switching points, so mismatch moves the edges and the duty
cycle most.

5. Attempts at the quadrature row
=================================

The row stays unmet. The attempts are listed below in order. Attempts 1 and 2 were made on
the first cut. Attempts 3 to 5 were first compared in a standalone deck at typical, which
is not one of the project's benches: four buffers on one lesca_div2, two on I and two on Q,
each output with 100 fF and 45 fF of cap_cmim, the divider and bias with their transistor
mismatch switched off, and seeds 1 to 3. Its figure is the RMS spread of each buffer edge's
delay about the mean of the four buffers in the same run, over twelve buffers and their
four edges. Attempt 5 has the sizes described here, and its row figures come from the quad
bench. Every attempt was made on the split netlist, so each figure is optimistic against
the same devices drawn as one instance (section 4).

.. table:: Attempts at the quadrature row

   =======  ==============================================================  ===============================
   Attempt  Change                                                          Result
   =======  ==============================================================  ===============================
   1        First cut, four single-ended self-biased chains                 7.12, 8.75, 5.52 deg (typ,
                                                                            slow, fast, 30 samples)
   2        Twice the widths of the first cut                               3.6 ps against 4.3 ps of delay
                                                                            spread (standalone)
   3        Differential, three stages a side (6/15, 12/30 and 16/40 um),   1.32 ps (standalone)
            cross-coupled after the second and third, PMOS in 16 fingers
   4        Two stages a side (8/20 and 20/50 um), cross-coupled at the     0.86 ps (standalone)
            outputs only
   5        As attempt 4 with the first NMOS at L 0.26 um                   0.76 ps (standalone), 3.33,
                                                                            3.46, 2.66 deg (typ, slow,
                                                                            fast, 30 samples)
   =======  ==============================================================  ===============================

Variants of attempt 5 in the same standalone deck did no better. Without the cross-coupling
the spread was 1.45 ps. With the coupling raised to half of the output stage it was 0.83 ps,
and with a quarter-size coupling added after the first stage as well 1.02 ps. With 8 PMOS
fingers in place of 16 it was 0.98 ps. That variant changed only the number of instances
that the kit draws length and width for, not the silicon. A larger buffer (12/30 and 24/60
um, a 600 fF coupling cap, about 3.1 kohm of bias resistance and 8 PMOS fingers) gave 2.4
ps, and that case was not examined further. With the transistor mismatch of attempt 4
switched off, the spread left by the passives was 0.32 ps.

Attempts 6 to 8 were made on the one-instance netlist, in copies of the quad bench's deck
at commit 1d77717 as in section 4, with the divider's mismatch on and the mismatch seeds of
samples 1 to 30. Attempt 9 is the divider's and is described in the lesca_div2 datasheet
(section 5). The power is the strobe path's supply current in the bench's ammeter (vmbuf),
averaged from 7.5 to 11.5 ns and times the supply, as the mean of the samples. The power
bench reads the same supply, so its 5.04 mW for the buffers would move by the difference
from the present 5.08 mW. The delay is from the CKP crossing to the rising STB0 edge.

.. table:: Attempts on the one-instance netlist, worst error_deg over 30 samples (schematic)

   =======  ===============================================  ==================  ======  ======
   Attempt  Change against the sizes of section 3            error_deg,          Power   Delay
                                                             typ, slow, fast     (mW)    (ps)
   =======  ===============================================  ==================  ======  ======
   6        Every PMOS at L 0.26 um with twice the width     9.77, not run,      7.21    362
            (16 x 2.5, 16 x 6.25 and 8 x 3.125 um)           not run
   7        First stage at L 0.26 um and stronger (PMOS      3.25, 5.61, 3.08    5.86    277
            16 x 3.75 um, NMOS 4 x 3 um)
   8        Attempt 7 with the output and cross-coupled      3.23, failed, 2.72  6.94    325
            PMOS at L 0.2 um (16 x 4.9 and 8 x 2.45 um)
   9        Larger and longer clock pairs in lesca_div2      No gain at typ      \-      \-
   =======  ===============================================  ==================  ======  ======

The power and delay are those at typical. Attempt 6 made the first stage's output so slow
that the outputs lost their duty cycle (54% in the worst sample), and it exceeds the strobe
path's budget of 7.0 mW, so it was not run at the other corners. Attempt 7 gains at typ and
fast and loses at slow. At slow, two of the first five samples of attempt 8 stopped a
strobe, so that the bench could not measure them, and a third gave 80 deg. The longer PMOS have
half the current for the same width, so they need four times the gate area, and the stage
ahead of them slows down, most of all at slow (failure note on the longer strobe PMOS).

Other sizes were tried at typical before and between those attempts, over samples 1 to 20
with the divider's mismatch off, in the same copies. Each is given below with the RMS and
worst of error_deg as in section 4, the strobe path's power and the delay.

.. table:: Sizes tried at typical, divider mismatch off, 20 samples (schematic)

   ======================================================  =====  =====  ======  ======
   Change against the sizes of section 3                   RMS    Worst  Power   Delay
                                                           (deg)  (deg)  (mW)    (ps)
   ======================================================  =====  =====  ======  ======
   None                                                    1.40   4.56   5.08    223
   Every PMOS at L 0.2 um, 1.56 times the width            1.06   3.67   6.31    306
   Output and cross-coupled PMOS at L 0.26 um, twice the   1.86   5.73   7.21    319
   width
   First-stage PMOS at L 0.26 um, twice the width          1.11   4.40   5.25    278
   As the previous, with the output and cross-coupled      1.11   3.80   6.41    327
   PMOS at L 0.2 um, 1.56 times the width
   Attempt 7                                               1.06   4.21   5.85    277
   Attempt 8                                               0.95   3.31   6.92    324
   Attempt 7 at L 0.3 um                                   1.08   4.31   5.83    291
   Attempt 7 with every other PMOS at L 0.26 um, twice     1.47   5.13   7.81    357
   the width
   Attempt 7 with every other PMOS at L 0.26 um, 1.44      0.98   3.16   6.84    351
   times the width
   First stage twice as wide, PMOS at L 0.13 um            1.21   3.87   6.02    207
   First stage three times as wide, PMOS at L 0.13 um      1.15   3.90   7.41    215
   First stage twice as wide, output and cross-coupled     1.25   3.35   7.25    255
   PMOS at L 0.2 um, 1.56 times the width
   First stage twice as wide, output and cross-coupled     1.31   3.60   8.21    292
   PMOS at L 0.26 um with twice the width
   Cross-coupling half of the output stage                 1.42   4.91   6.49    242
   Cross-coupling as large as the output stage             1.66   5.66   9.96    277
   ======================================================  =====  =====  ======  ======

Two further versions were run over the 30 samples with the divider's mismatch on. Every PMOS
at L 0.2 um gave 3.30 deg at typ, and at slow one of the first six samples lost a strobe
edge and another gave 73 deg. The first-stage PMOS at L 0.26 um with twice the width gave
3.32 and 5.35 deg at typ and slow. An output stage AC-coupled through 1 pF and biased at its
own switching point by rppd, on top of attempt 7, gave 1.27 deg without mismatch, since its
bias had not settled within the measuring window, and was not taken further.

No version reaches the row at typical, and the best ones fail or lose at slow. The sizes of
section 3 are kept because their worst case over the three corners, 4.61 deg at slow, is the
lowest found. The row needs about 0.6 ps one sigma for each phase, while a PMOS at L 0.13 um
varies its current by 2.1% one sigma in a stage of about 90 ps. Lengthening the PMOS cuts
that to 0.6% at L 0.26 um, but the fourfold gate area slows the stage ahead, and the output
stage at that length took 2.1 mW more of the 7.0 mW budget. The divider alone gives 2.11 deg
at typical, so even a buffer without mismatch would miss the row. Meeting the row therefore
needs a change of the strobe path's architecture, such as retiming the four strobes on the
DCO's edges, and that change has not been made.

6. Step and run time
====================

At the earlier step of 2 ps a run took 30 to 50 CPU s, because each buffer of the split
netlist had 100 transistor instances and lesca_div16 is in the deck, and the 90 runs of the
row took 48 CPU minutes. The strobe edges take about 60 ps from 20% to 80% of the supply.
With the limit at 8 ps the trapezoidal rule takes every step at 8 ps except near the start
and the reset release of lesca_div16, at all three corners, and cuts no step on a strobe
edge.

The two steps were compared on typical samples 1 to 6 with ``signoff sim signoff/lesca.toml
quad --corner typ --samples 6 -j 2``, run on the bench of commit d677aa2 (2 ps) and on that
of commit 11acc53 (8 ps). The results are given below.

.. table:: Quad bench at 2 ps and 8 ps, typical, error_deg

   =====================================  ======  ======  ======
   Sample                                 2 ps    8 ps    Change
   =====================================  ======  ======  ======
   1                                      1.027   1.029   +0.002
   2                                      1.128   1.123   -0.005
   3                                      1.830   1.821   -0.009
   4                                      1.022   1.015   -0.007
   5                                      1.809   1.808   -0.001
   6                                      1.539   1.536   -0.003
   ngspice CPU a run, mean, s             29.2    9.1
   Command CPU a run, user and sys, s     29.5    9.5
   =====================================  ======  ======  ======

Without mismatch the 8 ps step gives 0.104, 0.397 and 0.348 deg at typ, slow and fast
(``--samples 0``, commit 11acc53), against 0.105, 0.405 and 0.348 deg in section 4. The
duty cycles, powers and delays agree with section 4 within 0.02 percentage points, 0.02 mW
and 1 ps.

The typical row was run once at 8 ps with ``signoff sim signoff/lesca.toml quad --corner typ
-j 2`` at commit 11acc53. Its 30 samples gave a worst case of 3.32 deg, a median of 1.18 deg
and 5 samples above 2 deg, against 3.33 deg, 1.18 deg and 5 samples at 2 ps. ngspice took
8.4 CPU s a run on average, and the command took 256 CPU s (user and sys), about 4.3 CPU
minutes for the corner against about 16 before. The CPU figures were taken on a machine
shared with other runs. In the whole CI run of commit 306afb6 the row gave a worst case of
3.32, 3.46 and 2.66 deg at typ, slow and fast over 30 samples each at 8 ps (schematic),
against 3.33, 3.46 and 2.66 deg at 2 ps.

Each buffer now has 16 transistor instances. Typical samples 1 to 3 of the split netlist
were run again with ``signoff sim signoff/lesca.toml quad --corner typ -j 1 --samples 3`` on
the netlist of commit 291f181, on the same machine as the one-instance run of section 4.
They gave 1.029, 1.123 and 1.821 deg as before, and ngspice took 9.1 to 10.3 CPU s a run.
The command took 30.8 CPU s (user and sys), or 10.3 s a sample, against 4.2 s a sample
(127.1 s for 30) on the one-instance netlist.

7. Open items
=============

The quadrature row (at most 2 deg over 30 samples) is missed and stays on the pending list.
On the one-instance netlist the worst cases are 4.15, 4.61 and 3.81 deg at typ, slow and
fast, and 45.8 deg at the slow and cold crossing, where lesca_div2 sets the worst sample.
Three attempts by size and length on this netlist (section 5) did not meet the row at every
corner, and larger clock pairs in lesca_div2 did not reduce its share. The remaining route
is a change of the strobe path, such as retiming the strobes on the DCO's edges, which needs
its own review. Note that the error without mismatch is 0.41 deg at slow and 0.35 deg at
fast, with STB0 early at slow and late at fast against the other phases. The likely cause
is that the clock input of lesca_div16 on STB0 and the 40 fF dummies on the other phases
differ away from typical, which was not run apart. A dummy built as a copy of the divider's
clock input would remove that cause.

No layout exists, so every figure is from the schematic.
