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

The maximum counting frequency has not been searched, and the crossings have not been run.
