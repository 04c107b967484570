.. ==========================================================================
.. lesca_div16.rst  TSPC Johnson divider datasheet
.. ==========================================================================

==================================
lesca_div16, divide-by-16 counter
==================================

1. Design
=========

lesca_div16 is a Johnson ring of eight TSPC flops clocked by the STB0 strobe at 1.6 GHz.
Each flop is the nine-transistor TSPC flop, whose output O is the inverse of its input,
followed by a state inverter that gives the state bit S and drives the next flop. Flop 0
takes O7 directly, which is the one inversion of the ring, so the counter follows
S0 <= ~S7 and Sk <= S(k-1). The state bits go to the two-flop synchroniser of the logic.

OUT is O7 through one inverter and OUTB is S7 through one inverter, so OUT equals S7 and
OUTB its complement. OUT rises on the change into Johnson state 8 (all ones) and is high
for states 8 to 15, a 50 % duty cycle at 100 MHz. OUTB falls one inverter delay after OUT
rises. The detector bench measures its balance point with this skew in place.

2. Reset
========

While RSTN is low, each flop holds its first-stage node X high (a PMOS pull-up, with the
series NMOS of that stage open). The next CK high then discharges Y and drives O high, so
every state bit is low within one CK period. The reset therefore needs CK running, which it
is in every sequence of the logic, since the DCO is enabled before div_rst_n is used. After
RSTN rises, flop 0 is the only flop whose input differs from its state, and OUT rises after
the eighth rising edge of CK, 5 ns after the release at 1.6 GHz. The logic releases RSTN on
a falling edge of clk_ref, which is asynchronous to CK, so the count starts on one CK edge
or the next.

3. Ports
========

The ports are listed below in netlist order.

.. table:: Ports of lesca_div16

   ======  ===  ==============================================================
   Port    Dir  Function
   ======  ===  ==============================================================
   CK      in   STB0, rail-to-rail 1.6 GHz, about 50 fF of input load
   RSTN    in   Reset, low forces the all-zero state
   OUT     out  Feedback clock (S7), to lesca_bbpd D
   OUTB    out  Complement of OUT, to lesca_bbpd DB
   S0..S7  out  Johnson state, to the synchroniser of the logic
   VDD     pwr  Supply
   VSS     pwr  Ground
   ======  ===  ==============================================================

The CK load is an estimate from gate area (24 um of gate at L 0.13 um and 10 fF of wire).

4. Sizes
========

Every device is at L 0.13 um. The eight flops are identical.

.. table:: Devices of one flop of lesca_div16

   ======  ============  ======  ===============================================
   Device  Type          W (um)  Function
   ======  ============  ======  ===============================================
   P1, P2  sg13_lv_pmos  0.8     First stage pull-up, stacked with CK
   N1      sg13_lv_nmos  0.6     First stage pull-down
   NR      sg13_lv_nmos  0.6     Reset foot in series with N1
   PR      sg13_lv_pmos  0.3     Reset pull-up of X
   P3      sg13_lv_pmos  0.6     Precharge of Y
   N2, N3  sg13_lv_nmos  0.8     Evaluation of Y
   P4      sg13_lv_pmos  1       Output pull-up
   N4, N5  sg13_lv_nmos  0.8     Output pull-down
   PS, NS  lv MOS        1, 0.5  State inverter
   ======  ============  ======  ===============================================

The output inverters of OUT and OUTB are 1 um NMOS and 2 um PMOS (twice inv_n1_p2 of
tables/inverter_delay.csv). The block holds 108 transistors: 13 a flop and 4 in the output
inverters. Estimated wire loads are 10 fF on CK, 5 fF on OUT and OUTB and 1 fF on O7.

5. Results
==========

The bbpd bench drives CK from a 50 ohm source with 30 ps edges and 100 fF of strobe load,
and loads each state bit with 2 fF. The counting check runs at 1.8 GHz and gives the
period of OUT in CK periods, from its second to its third rising edge. The delay is from
the eighth CK rising edge after reset release to OUT rising, both at VDD/2, at 1.6 GHz.
Power is the average over eight CK periods at 1.6 GHz. All figures are from the
schematic.

.. table:: Divider results (signoff sim signoff/lesca.toml bbpd --corner CORNER, schematic)

   =============================  =======  =======  =======
   Figure                         typ      slow     fast
   =============================  =======  =======  =======
   OUT period at 1.8 GHz (CK)     16       16       16
   CK rising to OUT rising (ps)   102.8    141.1    79.4
   OUT to OUTB skew (ps)          57.9     78.7     44.3
   Power at 1.6 GHz (uW)          86       77       98
   =============================  =======  =======  =======

6. Speed
========

The band search drives the DCO to band 0, so the divider must count the fastest STB0 of each
corner. The div16 bench first runs lesca_dco at band 0, fine 0, for 18 ns from an .ic kick,
fed by lesca_bias and loaded by lesca_div2, and takes STB0 as half its frequency from 12 to
18 ns. Where the frequency moves by more than 50 kHz or the swing by more than 0.3% between
the halves of that window, the run is made again for 40 ns and read over its last 8 ns. It then clocks lesca_div16 from a pulse source with 30 ps edges through 50 ohm, the edge
rate of the strobe buffers, and loads it as in lesca_pll: 100 fF of cmim and 10 fF of wire on
STB0, lesca_bbpd with 5 fF of wire on OUT and OUTB, and 2 fF on each state bit. The buffer
itself is not used, so that the search finds the divider's limit and not the buffer's. A
trial holds RSTN low for four CK cycles and passes when each of the last six OUT periods
holds exactly 16 rising edges of CK. Each trial runs 136 CK periods at a maximum step of a
25th of the CK period. The highest passing frequency is found by bisection
between 1 and 8 GHz in six steps after the two ends, which resolves 109 MHz. The figure is
the highest frequency that passed, so it can read up to 109 MHz below the divider's limit. The row holds
speed_ratio, fmax over 1.1 times the fastest STB0, to at least 1 at every corner.

The speed figures are given below (``signoff sim signoff/lesca.toml div16 --corner CORNER``,
schematic).

.. table:: Divider speed, schematic

   =============  =======  =======  =======  ======================================
   Figure         typ      slow     fast     Unit
   =============  =======  =======  =======  ======================================
   fmax_ghz       5.307    3.830    7.057    GHz, highest CK that divides by 16
   stb0_max_ghz   1.768    1.718    1.815    GHz, band 0 and fine 0 over 2, settled
   speed_ratio    2.73     2.03     3.53     fmax over 1.1 stb0_max
   cpu_s          313      264      296      s of ngspice CPU
   =============  =======  =======  =======  ======================================

The three columns were run before the DCO runs started the Q latch of lesca_div2 from an
offset and set xmu to 0.49, which moves STB0 by about 1 MHz and the ratio by less than 0.1%.
The whole CI run of commit ca241f2, with the 18 ns settle run and the six-step bisection,
gave the figures below.

.. table:: Divider speed in the CI run of ca241f2, schematic

   =============  =======  =======  =======  ======================================
   Figure         typ      slow     fast     Unit
   =============  =======  =======  =======  ======================================
   fmax_ghz       5.266    3.734    7.016    GHz, highest CK that passed
   stb0_max_ghz   1.768    1.719    1.815    GHz, band 0 and fine 0 over 2, settled
   speed_ratio    2.71     1.98     3.51     fmax over 1.1 stb0_max
   cpu_s          160      159      161      s of ngspice CPU
   =============  =======  =======  =======  ======================================
The speed bench has been run at the four corner crossings of crossings/lesca_crossings.toml
(crossings datasheet section), and meets its row at each.

The trials ran at a 50th of the CK period until commit 3377ff4, which halved the number of
steps. The bench at typical before and after is compared below (``signoff sim
signoff/lesca.toml div16 --corner typ``, commits 291f181 and 3377ff4, schematic).

.. table:: Divider speed at typical, 50 and 25 steps a CK period, schematic

   =============  ==========  ==========
   Figure         291f181     3377ff4
   =============  ==========  ==========
   fmax_ghz       5.2656      5.2656
   stb0_max_ghz   1.7682      1.7682
   speed_ratio    2.7072      2.7072
   cpu_s          180.3       145.4
   =============  ==========  ==========

The settle run took 40 and 42 s of these, and the eight trials 141 and 103 s (from the
file times). Commit 3377ff4 at slow and fast gave fmax_ghz 3.7344 and 7.0156, stb0_max_ghz
1.7186 and 1.8154 and speed_ratio 1.9754 and 3.5132, with cpu_s at 157.9 and 150.2 s on the
shared machine. Its fmax_ghz is that of the CI run of ca241f2 at every corner. The trials on each side of the limit were also run by hand with both steps at
every corner, the slow and fast decks on model headers written to match those corners of
the specification. The outcome of every trial was the same with both steps, and the OUT
edges of the passing trials moved by 0.4 ps at most. The CK period differs by 3.8, 7.6 and 2.2 ps between the
passing and the failing trial at typical, slow and fast.

.. table:: Trials beside the limit with each step (ngspice by hand, schematic)

   ======  ========  ======  ============  ============  =============  =============
   Corner  CK (GHz)  Result  CPU 50th (s)  CPU 25th (s)  OUT 50th (ns)  OUT 25th (ns)
   ======  ========  ======  ============  ============  =============  =============
   typ     5.2656    pass    15.6          11.3          5.5067         5.5063
   typ     5.3750    fail    23.7          10.1          4.1916         5.5852
   slow    3.7344    pass    17.1          14.3          7.7476         7.7472
   slow    3.8438    fail    15.6          10.7          5.6138         5.6137
   fast    7.0156    pass    15.5          9.4           4.1445         4.1442
   fast    7.1250    fail    14.7          10.5          4.2250         4.2246
   ======  ========  ======  ============  ============  =============  =============

OUT is the time of the second rising edge of OUT. At typical, 5.375 GHz, the two steps fail
in different ways, with 10 and 7 CK edges in alternate OUT periods at a 50th and 17 in every
period at a 25th.
