.. ==========================================================================
.. lesca_dco.rst  LC DCO datasheet
.. ==========================================================================

=====================================
lesca_dco, the LC oscillator
=====================================

1. Design
=========

lesca_dco is an NMOS cross-coupled LC oscillator with a tail current source. The tank is a
1.5 nH differential coil with its center tap on VDD, a fixed MIM capacitor, a 5-bit binary
bank of switched cap_cmim units for coarse tuning and 64 MOS varactor units for fine tuning.
Every part is a kit device except the coil, which is a pi model because the kit has no
inductor model.

The bank is built from one unit cell, lesca_bank_unit, repeated 2^k times for bit k and
never multiplied with m=. A unit is a cap_cmim from each output to a node on either side of
an NMOS switch. The switch width therefore scales exactly with its capacitance, and every
bit has the same Q. The two switch nodes are biased through 40 kohm rppd resistors from the
complement of the switch gate. When the switch is on they sit at VSS and the switch has its
full gate drive. When it is off they sit at VDD, which reverse-biases the junctions and
lowers the off capacitance. Each bit has its own driver of two inverters. The second
inverter pulls an off gate down to GL, about VDD/4, rather than to VSS. The switch nodes of
an off unit ride on VDD with up to 0.4 V of swing, and against a grounded gate they would
reach 1.66 V at band 0, fast. GL comes from a 12 kohm over 4 kohm rppd divider inside
lesca_dco_core with 1 pF of cmim to VSS. An off switch still has at least 0.5 V less than
its threshold at the top of the swing.

The bank was sized from "Analysis of Phase Noise Degradation Considering Switch Transistor
Capacitances for CMOS Voltage Controlled Oscillators", sections 2.2, 2.3 and 3.2. With an
off capacitance ratio alpha of 0.28 and a tuning range gamma of 0.186 (3.52 to 2.92 GHz),
equation 41 puts 1.53 times the fixed tank capacitance into the bank, or 1.73 pF a side
against 1.13 pF of fixed differential capacitance. The unit capacitor follows as 55.9 fF.
The switch width was then chosen for alpha, since 36 um gives alpha 0.28 and an on
resistance of 18 ohm. With those values equation 44 predicts a Q of 217 at the core ports
at 3.12 GHz, and the bank bench gives 203. Equation 46 then gives a tank Q of 9.5 with the
coil at Q 10, so the coil sets the tank loss and the switches lower it by about 5%.

A fine unit, lesca_varactor, holds two sg13_lv_nmos varactors in rfmode 1 with their gates
on OUTP and OUTN and their source and drain on a control node. An inverter drives that node
from D, so D high pulls it down, inverts the channel and gives the larger capacitance. The
kit varactor is not used because it stops transients above 50 C. The inverter pulls down to
VL rather than to VSS, because the gates ride on the tank and would see 1.85 V against a
grounded channel at band 0, fast (SG13G2 process specification, sections 2.1 and 2.2, rate
thin-oxide devices for 1.65 V). VL is about VDD/4, made once in lesca_dco for the 64 units by
a 6 kohm over 2 kohm rppd divider with 1 pF of cmim to VSS. An on unit keeps at least 0.35 V
of gate drive at the bottom of the swing. A unit that turns on draws its channel charge from
VL, so one unit moves VL by about 3 mV, and the divider restores it within 1.5 ns.

The tail mirrors the 100 uA that lesca_bias sinks from IDCO through a diode-connected PMOS
into an NMOS diode, and copies it 44 times into the tail at twice the minimum length. The
tail gate is filtered by 10 kohm and 1 pF. EN low opens the mirror branch and pulls the
filtered gate to VSS.

2. Ports
========

The ports of the parent cell are listed below in order. The leaf cells use the ports of the
LESCA architecture (section 2), except that lesca_varactor has the port VL between D and VDD
(OUTP OUTN D VL VDD VSS).

.. table:: Ports of lesca_dco

   ==========  ======  ============================================================
   Port        Dir     Meaning
   ==========  ======  ============================================================
   OUTP, OUTN  out     Differential 3.2 GHz output, centered on VDD
   B0..B4      in      Band code, Bk high switches 2^k units on (lower frequency)
   F0..F63     in      Fine code, each high bit turns one unit to its larger value
   IDCO        in      Bias input, 100 uA sunk by lesca_bias
   EN          in      Tail enable, high to run
   VDD, VSS    supply  1.2 V analog supply
   ==========  ======  ============================================================

3. Sizes
========

The devices of each cell are given below (L in um, W in um, C from the kit's 1.5 fF/um2).

.. table:: Device sizes

   ===============  ===================  ===========================  =========================================
   Cell             Device               Size                         Reason
   ===============  ===================  ===========================  =========================================
   lesca_coil       L1, L2, K12          2 x 0.5 nH, k 0.5            1.5 nH differential
   lesca_coil       R1, R2               1.49 ohm each                Q 10 at 3.2 GHz
   lesca_coil       C1, C2               20 fF to ground              Substrate estimate
   lesca_bank_unit  XCA, XCB             cap_cmim 6.05 x 6.05         55.9 fF, equation 41
   lesca_bank_unit  XSW                  nmos 36 / 0.13, ng 12        alpha 0.28, 18 ohm on
   lesca_bank_unit  XRA, XRB             rppd 0.5 x 76, 40 kohm       Off-state unit Q 23
   lesca_dco_core   XM1, XM2             nmos 128 / 0.13, ng 32       gm/ID 11, start-up margin 1.9 at slow
   lesca_dco_core   XCF1, XCF2           cap_cmim 16.7 x 16.7         Sets band 0 at 3.52 GHz
   lesca_dco_core   bit drivers          nmos 0.3, pmos 0.6, then     Static code, settles in a few ns
                                         nmos 1, pmos 2 (L 0.13)
   lesca_dco_core   XRGH, XRGL           rppd 0.5 x 23.1, 0.5 x 7.7   12 and 4 kohm, GL at VDD/4
   lesca_dco_core   XCGL                 cap_cmim 25.8 x 25.8         1 pF, holds GL when a bit switches
   lesca_dco_tail   XMP1, XMP2           pmos 12 / 0.26, ng 2         gm/ID 8.3 at 100 uA
   lesca_dco_tail   XMN1                 nmos 4 / 0.26                Mirror input
   lesca_dco_tail   XMT                  nmos 176 / 0.26, ng 44       44 x XMN1, 4.4 mA
   lesca_dco_tail   XRF, XCF             rppd 0.5 x 19, cmim 25.8     10 kohm, 1 pF gate filter
   lesca_varactor   XVP, XVN             nmos 0.6 / 0.16, rfmode 1    0.63 MHz a unit at 3.2 GHz, CTL at VL
   lesca_varactor   driver               nmos 0.15, pmos 0.3 (0.13)   Minimum inverter
   lesca_dco        XRVH, XRVL           rppd 0.5 x 11.5, 0.5 x 3.85  6 and 2 kohm, VL at VDD/4
   lesca_dco        XCVL                 cap_cmim 25.8 x 25.8         1 pF, 3 mV a unit step
   ===============  ===================  ===========================  =========================================

The estimated wire loads are 15 fF on each output in lesca_dco_core, 10 fF on each output
in lesca_dco, 10 fF on TAIL and on GL, 20 fF on VL and 0.3 fF on each varactor control node.
The two dividers draw about 150 uA and 75 uA from VDD. The DCO has 317 MOS
devices, 256 of them in the fine bank.

4. Results
==========

4.1 Tuning range
----------------

All figures are from the schematic with the kit's models. The dco bench drives the DCO from
lesca_bias and loads it with lesca_div2, supplied through 1 ohm, with trap integration (xmu
0.49, trtol 14) and a 6 ps maximum step (52 steps a cycle at 3.2 GHz). It first runs band 0
at fine 0 for 40 ns from an .ic offset of 40 mV a side and takes the settled frequency,
swing and the means of the tail node, the tail gate, VL, GL and the divider's clock bias
over its last 8 ns. Each of the 64 band and fine runs then starts from those node voltages
in its .ic, with an offset that gives the coil the current of the settled swing and the
offset that lesca_div2 needs to start. It runs 2.0 ns, and the frequency is taken from the
rising zero crossings of OUTP - OUTN after 0.5 ns. Each run passes its own settled values to
the next, and the runs are ordered so that each differs from the one before in the band or
the fine code alone. The swing is given for the band nearest 3.2 GHz, and the tail current
is the mean over every run. settled_error_mhz is the difference between the band 0, fine 0
run and the 40 ns run, and the project's settled_read row holds it to 0.2 MHz.

The crossings below come from an earlier bench, which ran each band run for 2.3 ns, read it
after 0.8 ns and kept the default trtol of 7. The Q latch of lesca_div2 starts from an offset
as well as the I latch, and xmu is 0.49 in place of 0.5. Without them a run at the fast
corner stopped with a time step too small. At fast, band 0, xmu 0.49 reads about 1.7 MHz
higher than 0.5 (standalone run of the first three runs), and the settling run moves with it.

The dco bench figures are given below at the three corners.

.. table:: DCO bench, schematic

   ===========================  ======  ======  ======  ====================================
   Figure                       typ     slow    fast    Unit
   ===========================  ======  ======  ======  ====================================
   fmin_ghz                     2.908   2.796   3.018   GHz, lowest of all bands and codes
   fmax_ghz                     3.536   3.437   3.631   GHz, highest of all bands and codes
   overlap_min_mhz              17.0    11.0    23.0    MHz, smallest adjacent-band overlap
   coverage_low_margin_pct      6.80    10.37   3.26    % below 3.12 GHz
   coverage_high_margin_pct     7.82    4.79    10.70   % above 3.28 GHz
   fine_range_steps_min         1.98    1.64    2.39    fine range over band step
   kdco_fine_mhz                -0.621  -0.569  -0.665  MHz a fine unit near 3.2 GHz
   kdco_band_mhz                -19.2   -21.7   -16.8   MHz a band near 3.2 GHz, fine 0
   swing_v                      0.435   0.389   0.509   V single-ended peak near 3.2 GHz
   tail_ma                      4.70    4.28    5.44    mA
   settled_offset_mhz           0.018   0.009   0.153   MHz, band 0 fine 0 against 40 ns
   settled_error_mhz            0.018   0.009   0.153   MHz, its magnitude
   cpu_s                        367     352     373     s of ngspice CPU
   ===========================  ======  ======  ======  ====================================

Each column comes from the whole CI run of commit 306afb6 (``bash .ci/run`` on a clean
clone, schematic). The same bench gave the typical column within 0.01 on commit fa86c8d
alone, in 347 CPU s. The whole CI run of commit ca241f2 gave every figure above to the
digits shown, in 345, 332 and 357 CPU s at typ, slow and fast. The band nearest 3.2 GHz at mid fine is band 14 at
typical, 9 at slow and 21 at fast. The coverage rows hold the 1.5% margin of the tank budget
at every corner, and the fine range is at least 1.5 band steps at every corner and 1.98 at
typical.

The earlier bench was run at typical on commit d677aa2 the same day, with the same command.
Its figures are compared with the present bench's below.

.. table:: DCO bench at typical, earlier and present bench, schematic

   ===========================  ========  ========  ==========
   Figure                       earlier   present   Change
   ===========================  ========  ========  ==========
   fmin_ghz                     2.9077    2.9077    0
   fmax_ghz                     3.5375    3.5365    -0.0010
   overlap_min_mhz              17.489    17.039    -0.450
   coverage_low_margin_pct      6.805     6.804     -0.001
   coverage_high_margin_pct     7.850     7.819     -0.031
   fine_range_steps_min         2.000     1.982     -0.018
   kdco_fine_mhz                -0.6306   -0.6213   +0.0094
   kdco_band_mhz                -19.052   -19.177   -0.125
   swing_v                      0.4368    0.4351    -0.0017
   tail_ma                      4.724     4.703     -0.021
   settled_offset_mhz           0.0132    0.0175    +0.0044
   settled_error_mhz            0.0132    0.0175    +0.0044
   cpu_s                        504       347       -158
   ===========================  ========  ========  ==========

The fine 0 reads fell by 0.34 to 1.16 MHz, because with trtol 14 they take nearly the 6 ps
step and so carry the same integration error as the fine 64 reads (section 5). The fine 64
reads moved by -0.09 to +0.23 MHz, mostly from the earlier read window.

The present settings were also checked by hand at slow, at fast and at the fast, hot,
low-supply crossing, with the settling run and the runs of bands 0 and 1 in ngspice on each
corner's model header. Every run finished. settled_offset_mhz was 0.009 MHz at slow,
0.153 MHz at fast and 0.286 MHz at the crossing, against the 0.052, 0.015 and 0.297 MHz of
the tables, so the fast corner keeps less of the 0.2 MHz margin than before. With trtol 20
the first fine 64 run at fast stopped with a time step too small.

The dco bench was also run once at the two crossings, with the results below.

.. table:: DCO bench at the crossings, schematic

   ===========================  ==================  ========================
   Figure                       slow, -40 C         fast, 125 C, 1.14 V
   ===========================  ==================  ========================
   fmin_ghz                     2.794               3.011
   fmax_ghz                     3.458               3.608
   overlap_min_mhz              13.1                20.5
   coverage_low_margin_pct      10.46               3.50
   coverage_high_margin_pct     5.41                9.99
   fine_range_steps_min         1.74                2.23
   kdco_fine_mhz                -0.623              -0.613
   kdco_band_mhz                -22.1               -16.4
   swing_v                      0.302               0.509
   tail_ma                      3.16                5.74
   settled_offset_mhz           -0.070              0.297
   settled_error_mhz            0.070               0.297
   cpu_s                        571                 636
   ===========================  ==================  ========================

They come from ``signoff sim signoff/lesca.toml dco --corner slow --at temp=-40`` and
``signoff sim signoff/lesca.toml dco --corner fast --at temp=125 --at vdd=1.14``
(schematic). Coverage, overlap and fine range hold at both. At the fast, hot, low-supply
crossing the band 0 read is 0.297 MHz above the 40 ns run, which misses the 0.2 MHz of the
settled_read row. The cause has not been looked into, and the case is listed as open.

The tuning curves of the typical, slow and fast runs on the extracted core are drawn in the
figure below, made by ``python3 benches/dco.py --plot`` from the tables ``tuning_CORNER.csv``
that each run of the dco bench writes in its folder. Section 6.3 gives the figures on the
schematic and on the extraction side by side.

.. figure:: ../img/tuning_curves.png

   Frequency of every band at fine codes 0 and 64, joined by straight lines (dco bench,
   three corners, extracted core, whole CI run of commit 0992b51)

4.2 Bank
--------

The bank bench drives the ports of lesca_dco_core with a differential AC source held at
VDD, with TAIL at VDD so the pair carries no current. alpha comes from one lesca_bank_unit
alone, on and off. Its figures are given below.

.. table:: Bank bench at 3.12 GHz, schematic

   =========  =======  =======  =======  ====================================
   Figure     typ      slow     fast     Unit
   =========  =======  =======  =======  ====================================
   q_on       203      136      265      every switch on
   c_on_ff    1861     2025     1698     fF differential, every switch on
   c_off_ff   1244     1332     1156     fF differential, every switch off
   alpha      0.281    0.267    0.299    off over on capacitance of the bank
   =========  =======  =======  =======  ====================================

Each column comes from ``signoff sim signoff/lesca.toml bank --corner CORNER`` (schematic).
With every switch on, GL does not enter q_on, and it raises c_off_ff by about 0.4%. The
planted fault that gives bit 4 the switch width of one unit, spread over its 16 units, gives
q_on of 25.1, 17.0 and 33.1 at typical, slow and fast (bank bench on a patched copy), so it
fails the bank_q row at every corner. The two crossings were run with the bank before GL was
added. At slow and -40 C q_on was 177, and at fast with 125 C and 1.14 V it was
179 with alpha 0.304.

4.3 Gate oxide stress
---------------------

The stress bench takes every thin-oxide device with a drain, gate or source on the tank
from the netlists, following the hierarchy of lesca_dco. The tank is OUTP, OUTN and the
switch nodes joined to them by the bank's MIM capacitors, which gives the two pair devices,
the 31 bank switches and the 128 varactors. The bench runs a settling run of 18 ns, read from
12 ns and made again for 40 ns only where the frequency or the swing still moves between the
halves of that window, and then the dco bench's runs at band 0 and band 31, each at fine 0 and 64, and saves the drain, gate and
source of every one of the 161 devices. It reads the peak of |VGS| and |VGD| after 0.5 ns
of each run. The varactor_stress row holds the largest to 1.65 V, the kit's rating for
thin-oxide devices (SG13G2 process specification, sections 2.1 and 2.2). VGB and VDS are not
judged.

The stress figures are given below, with the largest of each group of devices.

.. table:: Peak |VGS| and |VGD| on the tank, schematic

   ===========  =======  =======  =======  ===========================================
   Figure       typ      slow     fast     Unit
   ===========  =======  =======  =======  ===========================================
   vgs_max_v    1.355    1.255    1.466    V, every device, the row's figure
   pair_v       1.036    0.939    1.173    V, cross pair
   switch_v     1.271    1.191    1.357    V, bank switches
   varactor_v   1.355    1.255    1.466    V, varactors
   cpu_s        158      110      172      s of ngspice CPU
   ===========  =======  =======  =======  ===========================================

Each column comes from ``signoff sim signoff/lesca.toml stress --corner CORNER`` (schematic).
The typical and slow columns were run before the two bench changes of section 4.1, and the
fast column after them. Every column was run with the earlier band runs of section 4.1, which
were 2.3 ns long and read after 0.8 ns. With the present runs the stress bench gives 1.349 V
for vgs_max_v and varactor_v, 1.025 V for pair_v and 1.268 V for switch_v at typical in
86 CPU s (commit fa86c8d). The earlier runs gave 1.349, 1.028 and 1.268 V in 101 s on commit
d677aa2 the same day. With the 18 ns settling run the typical figures are the same to the
fourth digit (1.3488 V, 1.0255 V and 1.2687 V) in 60 CPU s (``signoff sim`` at commit a00667e).
Commit 291f181 gave the same four figures at typical with cpu_s at 65.0 s on a shared machine,
of which the settling run took about 41 s and the four band runs 24 s (file times). Both are
set by their read windows, so the bench was left unchanged.
At every corner the largest figure is |VGS| of a varactor at band 0, fine 64, where the
swing is largest and the channel sits at VL. The off bank switches at band 0 come next.
Before VL and GL were added, a standalone 30 ns run at fast, band 0, fine 64, gave 1.83 V
on the varactors and 1.66 V on the off switches.

5. Start-up and limits
======================

The tail settles within 1% of its final current 0.09 us after EN at typical and 0.11 us at
slow (standalone run of lesca_bias and lesca_dco_tail with TAIL held at 0.45 V), well inside the
0.3 us that the sequencer waits. At slow, band 31 and fine 64, a 3 mV start grows with a
1.1 ns time constant, which gives a small-signal gain margin of about 1.9 (standalone run,
before VL and GL were added).

The single-ended swing rises with frequency because the coil resistance is fixed. Near
3.2 GHz it stays below the 0.5 V budget of the LESCA architecture (section 4) at the three
corners. At band 0 and fine 0 it is 0.501 V at typical, 0.446 V at slow and 0.579 V
at fast (dco bench tables).

Trap integration at 6 ps reads the frequency 2.4 to 2.6 MHz (0.07%) lower than at 3 ps at
fine 0, and 2.8 to 2.9 MHz lower at fine 64, with trtol 14 (bands 0 and 1 at typical, 2.3 ns
runs by hand, started from the settled state of band 0). The error is nearly the same at
every code, so it moves the fine ranges and the overlaps by less than 0.5 MHz and is small
against the coverage margins. At the default trtol of 7 the fine 0 runs took steps of about
4.6 ps, and the fine ranges of the same two bands read 1.4 and 1.7 MHz wider than at 3 ps.
The error is the same in the 40 ns run, so settled_error_mhz does not contain it.

A 40 ns run from the plain kick is still settling slowly at its end, because the tail gate
filter has a 10 ns time constant. A run whose start misses the settled state by a few mV on
that gate reads about 0.6 MHz a mV off, so the settled values must be handed from run to
run. The settled read was checked at band 0, fine 0 only.

The bench took 347 CPU seconds at typical on commit fa86c8d, against 504 s for the earlier
bench on commit d677aa2, both from ``signoff sim signoff/lesca.toml dco --corner typ`` on
the same day. The 40 ns run now takes about 67 s and each of the 64 runs about 4.4 s. Three
changes give the saving. Each run's plot is destroyed once its hand-over values are in the
parameters. Every plot kept about 25 MB, the later runs of the earlier bench took 7 to 10 s
against about 5 s for the first ones, and in a test of 12 runs by hand the change alone cut
the CPU by 10%. With trtol 14 the fine 0 runs and the 40 ns run take nearly the 6 ps step,
where the default of 7 gave them about 4.6 ps. The band runs are read from 0.5 to 2.0 ns,
which still holds four rising crossings at 2.75 GHz. Each run still re-reads the deck after
its alterparam, at about 0.6 s a run, because the .ic of every run holds new values. In the
runs of the earlier columns the earlier bench had taken 650, 687 and 616 s at typical, slow
and fast. The figure is still more than the 2 minutes of the CPU table in the LESCA
architecture, section 6. The machine was shared with other runs during every run here.

The bench was run again at typical on commit 291f181 and gave every figure of the typical
column but cpu_s to the digits shown, with cpu_s at 391 s on a shared machine. The 40 ns run took about 75 s
and the band runs 4.0 to 7.1 s each (file times). The first two band runs of that deck were
then run by hand with ``rusage`` after each. Each took 1.0 to 1.1 s to re-read and expand the
deck, 0.2 to 0.8 s for its operating point and 4.0 to 4.7 s for the 2 ns transient, which
used 3.4 to 3.6 Newton iterations a time point and spent three quarters of its time loading
the devices. The time points are set by the 6 ps step, the re-reading by the new .ic of each
run, and the transient length by the read window, so the bench was left unchanged.

The figures of sections 4 and 5 are from the schematic, before lesca_dco_core was drawn.
Section 6 gives them on the extraction. The fine step has not been run with the delta-sigma
dither of the loop.

6. Drawn core
=============

6.1 Floorplan
-------------

lesca_dco_core is drawn by ``layout/lesca_dco_core.py`` (``make layout``), which places the
kit's PCells (cap_cmim, sg13_lv_nmos, sg13_lv_pmos, rppd and the substrate and well taps)
and joins them with straight wires. The block is 453.7 um by 208.9 um (94,747 um2, the
area_um2 figure of ``signoff run signoff/lesca_dco_core.toml``). The coil stays outside the
drawn cell.

The bank is one row of 33 columns at a pitch of 10 um, each holding one drawn unit cell.
In a column the switch sits on the centre line, CA above it and CB below it, and the two
76 um bias resistors run above CA and below CB. Five Metal2 gate lines run under the
switches, and five bias lines run above the RA ends and below the RB ends. The drivers
and the GL divider and capacitor sit at the left end of the row, the cross pair and the
fixed capacitors at the right end.

Bit 0 takes the centre column (16). The two columns at distance d from it go to bit
4 - z, where z is the number of trailing zero bits of d, so every bit is centred on
column 16 and spread along the row. The columns of each bit are listed below.

.. table:: Bank columns

   =====  =====  =================================================================
   Bit    Units  Columns
   =====  =====  =================================================================
   0      1      16
   1      2      8, 24
   2      4      4, 12, 20, 28
   3      8      2, 6, 10, 14, 18, 22, 26, 30
   4      16     every odd column from 1 to 31
   dummy  2      0 and 32
   =====  =====  =================================================================

The two end columns are dummies. Their plates sit on the tank buses, their switch gates and
bias ends on VSS, and they are in the schematic as XUD0 and XUD1, so the extraction and the
schematic hold the same off capacitance.

The pair is drawn as four 64/0.13 blocks of 16 fingers in the order M1, M2, M2, M1, so both
devices have the same centroid. M1 has its drains up and its gate bar down, and M2 the
reverse, so one Metal1 bar above the pair is OUTP and one below is OUTN. The sources join
on Metal2 to TAIL. CF1 sits right of the pair and above its centre line with its top plate on OUTP, CF2
further right and below it with its top plate on OUTN, and each bottom plate crosses to the
other side on Metal5.

OUTP runs on TopMetal1 over the CA row and OUTN over the CB row, each 11.4 um wide, one the
mirror of the other about the switch row. The buses carry no resistance in the extraction,
which is of capacitance alone. TopMetal1 has 18 mohm a square (the kit's Magic extraction
rules), so a bus of 330 um is 0.52 ohm from end to end. The units load it evenly from the
core end, which gives about a third of that, 0.17 ohm a side or 0.35 ohm across the tank.
In series with the 0.85 pF of the 31 bank units at 3.12 GHz this alone limits the bank's Q
to about 170, or about 130 with the aluminium 35% more resistive at 125 C. Together with
the extracted 130.9 at slow the bank Q falls to about 65, still above the bank_q row's 40.
This is a hand estimate, not a simulated figure.

6.2 Checks
----------

``signoff run signoff/lesca_dco_core.toml`` (kind analog) runs the kit's KLayout DRC deck,
extracts the layout with Magic and matches it against spice/lesca_dco_core.spice with
netgen, then runs the bank bench on the extraction at the three corners. The extraction is
of capacitance alone. Magic writes every finger of a MOS as its own instance, so
``make extract`` merges the fingers of each drawn device back into one instance with ng
fingers (``tools/merge_fingers.py``), and both configurations simulate that netlist
(failure note extraction-split-fingers). Its capacitors are Magic's, unchanged. The kit's
MOS model divides the outer fringe capacitance by ng, so the extraction figures of this
datasheet hold on the merged netlist. Magic's netlist with one device a finger carries that
capacitance once a finger, and on it band 0 at slow falls below 3.28 GHz, so a post-layout
simulation that includes the core must merge its fingers as ``make extract`` does.

The planted fault layout_unit_missing leaves out the unit cell of column 1, a top-bit unit,
with its wiring, and fails lvs. The fault bank_top_bit of signoff/lesca.toml now draws the
top bit's switch width in the layout as well as the schematic, so its extraction still
matches and it fails bank_q.

6.3 Schematic and extraction
----------------------------

The extraction has 2089 fF of wiring capacitance in all (lesca_dco_core.wiring_fF), most
of it between the parallel gate and bias lines, which carry no signal at the tank's
frequency. On the tank, OUTP and OUTN have 59.7 and 58.5 fF to VSS, 13.6 fF between them
and 16.9 and 17.0 fF to TAIL, against the 15 fF a side that the schematic estimated. The
DCO figures are given below on both netlists. The schematic column is the schematic with
its estimated wire loads and without the dummy columns, from the whole CI run of commit
0455823. The extraction column is from the whole CI run of commit 0992b51, with the other
blocks still on their schematics.

.. table:: DCO figures, schematic against extracted core (schematic / extraction)

   ===========================  ===============  ===============  ===============
   Figure                       typ              slow             fast
   ===========================  ===============  ===============  ===============
   dco.fmin_ghz                 2.908 / 2.878    2.796 / 2.767    3.018 / 2.991
   dco.fmax_ghz                 3.536 / 3.452    3.437 / 3.349    3.631 / 3.552
   dco.overlap_min_mhz          17.0 / 17.5      11.0 / 11.5      23.0 / 23.6
   coverage_low_margin_pct      6.80 / 7.76      10.37 / 11.32    3.26 / 4.13
   coverage_high_margin_pct     7.82 / 5.25      4.79 / 2.12      10.70 / 8.30
   fine_range_steps_min         1.98 / 2.13      1.64 / 1.75      2.39 / 2.58
   kdco_fine_mhz                -0.621 / -0.627  -0.569 / -0.570  -0.665 / -0.667
   kdco_band_mhz                -19.2 / -18.5    -21.7 / -20.6    -16.8 / -15.9
   swing_v                      0.435 / 0.430    0.389 / 0.388    0.509 / 0.498
   settled_error_mhz            0.018 / 0.098    0.009 / 0.088    0.153 / 0.048
   bank.q_on                    203 / 192        136 / 131        265 / 246
   bank.c_on_ff                 1861 / 1908      2025 / 2075      1698 / 1742
   bank.c_off_ff                1244 / 1320      1332 / 1414      1156 / 1226
   stress.vgs_max_v             1.349 / 1.333    1.252 / 1.235    1.470 / 1.453
   startup.dco_start_ns         29.7 / 30.2      47.2 / 47.5      20.6 / 20.7
   model band_delay_ps          2507 / 3401      3177 / 4651      1973 / 2549
   ===========================  ===============  ===============  ===============

The extraction lowers the top of the range by 2.3 to 2.6%, so the coverage_high margin at
slow falls from 4.79% to 2.12%, still above the 1.5% of the tank budget, and the fixed
capacitance was not retrimmed. bank.alpha comes from lesca_bank_unit alone, which the flat
extraction does not hold, so it stays the schematic's (0.282, 0.267 and 0.299). The band
step acts 30 to 45% later on the extraction (failure note band-step-extracted). The band
delays of the extraction are from the whole CI run of commit db30183, with the fit 5 ns
after the edge.

6.4 Loop on the extracted core
------------------------------

Every bench that includes lesca_dco_core simulates the extraction (key layout and extracted
in signoff/lesca.toml). The loop's figures on it are given below, from the whole CI run of
commit db30183, with the schematic's from the whole CI run of commit 0455823.

.. table:: Loop figures, schematic against extracted core (schematic / extraction)

   ============================  ===============  ===============  ===============
   Figure                        typ              slow             fast
   ============================  ===============  ===============  ===============
   loop.locked                   1 / 1            1 / 0            1 / 1
   settle lock rise (cycle)      142 / 142        142 / 270        206 / 142
   transistor first error (ps)   18.99 / 18.19    18.17 / 14.24    18.38 / 19.26
   loop.step_error_pct           17.2 / 13.3      5.6 / 17.5       21.4 / 24.0
   model.lock_time_us            12.88 / 12.87    12.88 / 16.52    12.88 / 12.88
   model.jitter_ps               0.503 / 0.504    0.442 / 0.446    0.548 / 0.566
   model.spur_dbc                -52.1 / -52.3    -53.8 / -52.7    -52.7 / -52.5
   model.bandwidth_mhz           3.38 / 3.48      3.20 / 3.21      3.70 / 3.72
   model band_delay_ps           2507 / 3401      3177 / 4651      1973 / 2549
   model warm_band               14 / 12          9 / 6            20 / 17
   power.total_mw                19.24 / 19.25    –                –
   ============================  ===============  ===============  ===============

The whole CI run of commit 3cf8045 has the tracking entry of lesca_ctrl (DR-40), the
placement from the counted tank cycles with the detector's pull table, the transistor
record with both half-cycle codes and the settled swing's new gate search. Its loop figures
on the extraction are given below.

.. table:: Loop figures on the extracted core, whole CI run of commit 3cf8045

   ============================  ========  ========  ========
   Figure                        typ       slow      fast
   ============================  ========  ========  ========
   loop.locked                   1         1         0
   settle lock rise (cycle)      142       142       142
   transistor first error (ps)   19.03     20.24     19.43
   transistor fall (ps)          13.03     14.54     9.58
   fall needed (ps)              9.52      9.01      9.71
   DCO above its read (MHz)      0.408     0.140     0.527
   loop.step_error_pct           14.1      6.2       20.0
   model.lock_time_us            12.24     15.24     12.24
   model.jitter_ps               0.505     0.445     0.565
   model.spur_dbc                -52.3     -52.7     -52.7
   model.bandwidth_mhz           3.23      3.21      3.68
   power.total_mw                19.31     –         –
   ============================  ========  ========  ========

In that run the slow corner locks, and fast fails the fall rule of its transistor run by
0.13 ps, with the error carried from 19.4 to -9.9 ps by a DCO 0.53 MHz above its read. The
reads from 2 ns sat inside the settling of the swing from its .ic (failure note on the DCO
reads taken inside the swing's settling), and the settled swing's runs now also scale the
tank's starting step. The whole CI run of commit 7f83c28 has that change, and its loop
figures on the extraction are given below.

.. table:: Loop figures on the extracted core, whole CI run of commit 7f83c28

   ============================  ========  ========  ========
   Figure                        typ       slow      fast
   ============================  ========  ========  ========
   loop.locked                   1         1         1
   settle lock rise (cycle)      142       142       142
   warm integral (units)         10.93     25.93     49.69
   transistor first error (ps)   18.82     20.19     19.49
   transistor fall (ps)          16.23     16.30     13.60
   fall needed (ps)              9.41      9.03      9.74
   DCO above 3.2 GHz (MHz)       0.061     0.140     0.361
   loop.step_error_pct           12.1      4.6       19.4
   model.lock_time_us            12.24     15.24     12.24
   model.jitter_ps               0.504     0.445     0.566
   model.spur_dbc                -52.3     -52.7     -52.5
   model.bandwidth_mhz           3.43      3.23      3.72
   power.total_mw                19.31     –         –
   ============================  ========  ========  ========

The DCO figure is the transistor run's frequency over the 64 tank cycles before its first
feedback edge, with the fine code that the modulator holds there. The jitter is an
estimate from simulated sensitivities and device noise. In the run of commit db30183 the
loop locked on the extraction at typ and fast. At slow both of its runs fail, and the lock_corners row is
missed (failure note loop-slow-extracted). The band delays of the extraction come from the
model bench with its fit 5 ns after the edge, and the schematic's from the earlier fit.
