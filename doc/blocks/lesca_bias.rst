.. ==========================================================================
.. lesca_bias.rst  bias generator datasheet
.. ==========================================================================

============================
lesca_bias, bias generator
============================

1. Design
=========

lesca_bias is a constant-gm beta multiplier. MN1 is diode connected and MN2, four times
wider, carries the same current through the kit rppd resistor RS, which sets the current
to about 25 uA a branch. The PMOS pair MP1 and MP2 closes the loop. Two NMOS outputs at
four times MN1 sink about 100 uA each from IDCO and IDIV, where the consumer holds a
diode-connected PMOS and mirrors the current.

The zero-current state of the core is left by a start-up device. While VN sits at ground,
MS2 is off and the weak long PMOS MS3 pulls X high, so MS1 conducts from VP into VN and
starts the loop. Once VN rises, MS2 pulls X low and MS1 turns off. The output current is
set by the core alone, because MS1 carries no current in operation.

EN high enables the block. With EN low, MD1 holds VP at VDD, MD2 holds VN at ground, MD3
holds X low and MS3 is off, so no current flows in the core or the outputs.

2. Ports
========

The ports are listed below in netlist order.

.. table:: Ports of lesca_bias

   ====  ===  ==================================================================
   Port  Dir  Function
   ====  ===  ==================================================================
   VDD   pwr  Supply, 1.14 to 1.26 V
   VSS   pwr  Ground
   EN    in   Enable, high on
   IDCO  out  NMOS drain, sinks 100 uA from the diode of lesca_dco_tail
   IDIV  out  NMOS drain, sinks 100 uA from the diode of lesca_div2
   ====  ===  ==================================================================

3. Sizes
========

The sizes are listed below. Current densities are from tables/nmos_gmid.csv and
tables/pmos_gmid.csv at L 0.5 um. L is 0.5 um rather than 1 um to keep the gate load on VN
small, which sets the settling time of the core.

.. table:: Devices of lesca_bias

   ==========  ============  ======  ======  ============================================
   Device      Type          W (um)  L (um)  Reason
   ==========  ============  ======  ======  ============================================
   MN1         sg13_lv_nmos  2.5     0.5     25 uA at gm/ID 10 (9.4 uA/um)
   MN2         sg13_lv_nmos  10      0.5     K = 4
   MP1, MP2    sg13_lv_pmos  5       0.5     gm/ID 7.7 (5.2 uA/um)
   RS          rppd          1       26      About 7 kohm, trimmed for 100 uA at typical
   MO1, MO2    sg13_lv_nmos  10      0.5     Four times MN1
   MS1         sg13_lv_nmos  1       0.5     Start-up injection
   MS2         sg13_lv_nmos  2       0.5     Start-up turn-off, overrides MS3
   MS3         sg13_lv_pmos  0.3     4       Weak pull-up of X
   MD1 to MD3  lv MOS        0.5, 1  0.13    Disable switches
   MI1, MI2    lv MOS        1, 0.5  0.13    EN inverter
   ==========  ============  ======  ======  ============================================

The block holds 14 transistors and one resistor, with estimated wire loads of 5 fF (VN),
3 fF (VP) and 20 fF on each output.

4. Results
==========

The startup bench ramps the supply from 0 V in 20 ns with no initial conditions, raises
EN at 25 ns through 50 ohm, and loads IDCO with lesca_dco_tail inside lesca_dco and IDIV
with lesca_div2. The settling time runs from the EN edge until the IDCO current stays
within 2 % of its value just before the DCO is enabled at 100 ns. Power counts the core
and both output currents at VDD. All figures are from the schematic.

.. table:: Bias results (signoff sim signoff/lesca.toml startup --corner CORNER, schematic)

   =========================  =======  =======  =======
   Figure                     typ      slow     fast
   =========================  =======  =======  =======
   IDCO (uA)                  103.6    100.6    113.1
   IDIV (uA)                  102.2    98.8     112.0
   Settling from EN (ns)      10.2     14.8     6.7
   Power with outputs (uW)    292      273      333
   =========================  =======  =======  =======

The same run enables the DCO tail at 100 ns, at band 16 and fine code 32, with lesca_div2
on the tank. The start-up time runs from that edge until the half-cycle peak of
OUTP - OUTN first reaches 90 % of its median over the last 12 ns of the run (220 ns). A
run in which the tank never swings 0.05 V is an error.

.. table:: DCO start-up from the bias (signoff sim signoff/lesca.toml startup --corner CORNER, schematic)

   =========================  =======  =======  =======
   Figure                     typ      slow     fast
   =========================  =======  =======  =======
   Start-up from EN (ns)      47.8     64.0     44.7
   Differential peak (V)      0.84     0.71     1.02
   =========================  =======  =======  =======

Both tables were made with the first cut of lesca_dco_tail on IDCO, whose input diode was
at L 0.26 um and whose gate filter had a 16 MHz corner and no bypass. That tail has since
been replaced, so the figures cannot be made again on the present source. The same bench on
the present tail gives a bias settling of 10.65, 15.05 and 7.37 ns and a DCO start-up of
30.1, 49.1 and 19.9 ns at typ, slow and fast (lesca_dco_tail datasheet, section 5). The
output currents and the power were not recorded from that run.

With MS1 removed, the same start stays between 10 nA and 90 nA at the three corners (standalone
runs of the bias alone with diode loads), and the bench fails such a case because a final
current below 1 uA is an error. The startup bench has not been run at the four corner
crossings of crossings/lesca_crossings.toml (``make crossings``).
