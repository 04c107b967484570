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
lowers the off capacitance. Each bit has its own driver of two inverters.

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
from D, so D high pulls it low, inverts the channel and gives the larger capacitance. The
kit varactor is not used because it stops transients above 50 C.

The tail mirrors the 100 uA that lesca_bias sinks from IDCO through a diode-connected PMOS
into an NMOS diode, and copies it 44 times into the tail at twice the minimum length. The
tail gate is filtered by 10 kohm and 1 pF. EN low opens the mirror branch and pulls the
filtered gate to VSS.

2. Ports
========

The ports of the parent cell are listed below in order. The leaf cells use the ports of the
architecture.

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
   lesca_dco_tail   XMP1, XMP2           pmos 12 / 0.26, ng 2         gm/ID 8.3 at 100 uA
   lesca_dco_tail   XMN1                 nmos 4 / 0.26                Mirror input
   lesca_dco_tail   XMT                  nmos 176 / 0.26, ng 44       44 x XMN1, 4.4 mA
   lesca_dco_tail   XRF, XCF             rppd 0.5 x 19, cmim 25.8     10 kohm, 1 pF gate filter
   lesca_varactor   XVP, XVN             nmos 0.5 / 0.16, rfmode 1    0.63 MHz a unit at 3.2 GHz
   lesca_varactor   driver               nmos 0.15, pmos 0.3 (0.13)   Minimum inverter
   ===============  ===================  ===========================  =========================================

The estimated wire loads are 15 fF on each output in lesca_dco_core, 10 fF on each output
in lesca_dco, 10 fF on TAIL and 0.3 fF on each varactor control node. The DCO has 317 MOS
devices, 256 of them in the fine bank.

4. Results
==========

All figures are from the schematic with the kit's models. The dco bench drives the DCO from
lesca_bias and loads it with lesca_div2, supplied through 1 ohm. Every band is run at fine
codes 0 and 64, each run starting from an .ic offset of 40 mV a side, which leaves about
27 mA in the coil so the tank starts close to its final swing. Frequency is taken from the
rising zero crossings of OUTP - OUTN between 0.8 and 2.0 ns, with trap integration and a
6 ps maximum step (52 steps a cycle at 3.2 GHz). The swing is given for the band nearest
3.2 GHz, and the tail current is the mean over every run.

The dco bench figures are given below at the three corners.

.. table:: DCO bench, schematic

   ===========================  ======  ======  ======  ====================================
   Figure                       typ     slow    fast    Unit
   ===========================  ======  ======  ======  ====================================
   fmin_ghz                     2.908   2.797   3.022   GHz, lowest of all bands and codes
   fmax_ghz                     3.546   3.443   3.645   GHz, highest of all bands and codes
   overlap_min_mhz              17.0    11.6    22.6    MHz, smallest adjacent-band overlap
   coverage_low_margin_pct      6.80    10.4    3.13    % below 3.12 GHz
   coverage_high_margin_pct     8.10    4.98    11.1    % above 3.28 GHz
   fine_range_steps_min         2.08    1.75    2.48    fine range over band step
   kdco_fine_mhz                -0.632  -0.605  -0.662  MHz a fine unit near 3.2 GHz
   kdco_band_mhz                -19.2   -21.8   -16.6   MHz a band near 3.2 GHz, fine 0
   swing_v                      0.433   0.399   0.494   V single-ended peak near 3.2 GHz
   tail_ma                      4.65    4.23    5.35    mA
   ===========================  ======  ======  ======  ====================================

Each column comes from ``signoff sim signoff/lesca.toml dco --corner CORNER`` (schematic).
3.2 GHz is reached at band 15 with about 20 fine units on at typical, at band 9 with 44
at slow and at band 21 with 27 at fast. The bank bench figures
are given below. It drives the ports of lesca_dco_core with a differential AC source held
at VDD, with TAIL at VDD so the pair carries no current. alpha comes from one
lesca_bank_unit alone, on and off.

.. table:: Bank bench at 3.12 GHz, schematic

   =========  =======  =======  =======  ====================================
   Figure     typ      slow     fast     Unit
   =========  =======  =======  =======  ====================================
   q_on       203      136      265      every switch on
   c_on_ff    1861     2025     1698     fF differential, every switch on
   c_off_ff   1239     1328     1150     fF differential, every switch off
   alpha      0.281    0.267    0.299    off over on capacitance of the bank
   =========  =======  =======  =======  ====================================

Each column comes from ``signoff sim signoff/lesca.toml bank --corner CORNER`` (schematic).
Two crossings were also run with the same bench. At slow and -40 C q_on is 177, and at fast
with 125 C and 1.14 V it is 179 with alpha 0.304.

The dco bench was also run once at the two crossings, with the results below.

.. table:: DCO bench at the crossings, schematic

   ===========================  ==================  ========================
   Figure                       slow, -40 C         fast, 125 C, 1.14 V
   ===========================  ==================  ========================
   fmin_ghz                     2.800               3.014
   fmax_ghz                     3.462               3.623
   overlap_min_mhz              12.6                20.8
   coverage_low_margin_pct      10.3                3.40
   coverage_high_margin_pct     5.56                10.5
   fine_range_steps_min         1.77                2.35
   kdco_fine_mhz                -0.616              -0.635
   kdco_band_mhz                -21.8               -16.9
   swing_v                      0.363               0.504
   tail_ma                      3.44                5.69
   ===========================  ==================  ========================

They come from ``signoff sim signoff/lesca.toml dco --corner slow --at temp=-40`` and
``signoff sim signoff/lesca.toml dco --corner fast --at temp=125 --at vdd=1.14``
(schematic). The tail current follows lesca_bias, which gives 3.4 to 5.7 mA over these
runs.

The tuning curves of the typical, slow and fast runs are drawn in the figure below, made by
``python3 benches/dco.py --plot`` from the tables ``tuning_CORNER.csv`` that each run of the
dco bench writes in its folder.

.. figure:: ../img/tuning_curves.png

   Frequency of every band at fine codes 0 and 64, joined by straight lines (dco bench,
   three corners, schematic)

5. Start-up and limits
======================

The tail settles within 1% of its final current 0.09 us after EN at typical and 0.11 us at
slow (standalone run of lesca_bias and lesca_dco_tail with TAIL held at 0.45 V), well inside the
0.3 us that the sequencer waits. At slow, band 31 and fine 64, a 3 mV start grows with a
1.1 ns time constant, which gives a small-signal gain margin of about 1.9 (standalone run).

The single-ended swing rises with frequency because the coil resistance is fixed. Near
3.2 GHz it stays below the 0.5 V budget of the LESCA architecture (section 4) at the three
corners, with 0.494 V at fast, but reaches 0.504 V at the fast, hot, low-supply crossing,
where the bias gives 5.7 mA. At band 0 and fine 0 it is 0.51 V at typical and 0.59 V at
fast (dco bench tables).

Trap integration at 6 ps reads the frequency about 2 MHz (0.07%) lower than at 3 ps
(band 15, typical). The error is nearly the same for every band, so it does not move the
overlaps and is small against the coverage margins.

The bench took 401, 421 and 442 CPU seconds at typical, slow and fast, more than the
2 minutes of the CPU table in the LESCA architecture, section 6. The rfmode 1 varactors
carry five non-quasi-static nodes each, and every run is reset to take its .ic operating
point again, which costs about 1.4 s a run.

The figures have not been run on a layout, and the fine step has not been run with the
delta-sigma dither of the loop.
