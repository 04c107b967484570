.. ==========================================================================
.. lesca_dco_tail.rst  DCO tail current source datasheet
.. ==========================================================================

==========================================
lesca_dco_tail, DCO tail current source
==========================================

1. Design
=========

lesca_dco_tail sets the current of the DCO's cross-coupled pair. The 100 uA that
lesca_bias sinks from IDCO flows through the diode-connected PMOS XMP1, is copied by XMP2
into the NMOS diode XMN1, and is mirrored 44 times into the tail device XMT. Every mirror
device is at L 0.52 um, four times the minimum. The PMOS pair holds four times the gate
area of the first cut, and XMN1 and XMT twice. XMT keeps the drain width of the first cut,
so the capacitance on TAIL is unchanged.

The gate of XMT is filtered by RF (100 kohm, rppd) and CF (13 pF, cap_cmim). The filter
removes the noise of the bias, the PMOS mirror and XMN1 above its corner, which is where
most of the tail's noise came from, since that noise reaches the tail multiplied by the
mirror ratio. RF carries no DC current in operation.

A filter of that corner has a time constant of 1.3 us, far longer than the 0.3 us that the
sequencer waits after it enables the DCO. A one-shot inside the block therefore closes a
bypass across RF for the first part of the wait. EN charges CD (1.1 pF) through RD
(200 kohm, 0.22 us), and two inverters with low and high thresholds read DLY. The bypass
closes at the EN edge and opens when DLY reaches the high threshold, 0.17 us after EN at
typical and 0.23 us at slow, inside the 0.3 us DCO wait of the sequencer.

The bypass alone would leave CF to be charged by the 100 uA branch through the impedance
of XMN1. Until DLY reaches the low threshold, 0.08 us after EN at typical and 0.09 us at
slow, a second input branch four times the first (XMP4, XMP5 and the diode XMN2) is
therefore joined to the diode node, so CF charges at 500 uA through one fifth of that
impedance. Both branches run at the same current density,
so the diode voltage moves little when the boost is removed, and the boost diode leaves
the diode node one gate before its current is turned off. The bypass then stays closed
for about 0.1 us on XMN1 alone, so that the part of the gate voltage set by a mismatch
between XMN2 and XMN1 decays through the diode before the gate is left on CF. The two
halves of the bypass switch open within one gate delay of each other, so their channel
charges cancel in part.

EN low turns off the series switch XMP3 and pulls the gate to VSS through XMD. The bypass
stays open while EN is low, and the one-shot is ready again once DLY has discharged
through RD, about 1 us after EN falls.

2. Ports
========

The ports are listed below in netlist order. lesca_dco instantiates the block.

.. table:: Ports of lesca_dco_tail

   ====  ===  ================================================================
   Port  Dir  Function
   ====  ===  ================================================================
   TAIL  out  Drain of XMT, the common source node of the cross-coupled pair
   IDCO  in   Bias input, 100 uA sunk by lesca_bias
   EN    in   Enable, high on, from the sequencer's DCO enable
   VDD   pwr  Supply, 1.14 to 1.26 V
   VSS   pwr  Ground
   ====  ===  ================================================================

3. Sizes
========

The devices are listed below with the reason for each size.

.. table:: Devices of lesca_dco_tail

   ============  ============  ======  ======  ==  ==============================================
   Device        Type          W (um)  L (um)  ng  Reason
   ============  ============  ======  ======  ==  ==============================================
   XME1, XME2    lv MOS        1, 0.5  0.13    1   EN inverter
   XMP1, XMP2    sg13_lv_pmos  24      0.52    4   100 uA at gm/ID 8.5, four times the first area
   XMP3          sg13_lv_pmos  4       0.13    1   Series enable, leaves XMP2 0.32 V at slow
   XMN1          sg13_lv_nmos  4       0.52    1   One finger of XMT
   XMT           sg13_lv_nmos  176     0.52    44  44 times XMN1, 26 uA/um at gm/ID 6.6
   XRF           rppd          0.5     194     –   100 kohm filter resistor
   XCF           cap_cmim      93.1    93.1    –   13 pF, 8670 um2
   XMD           sg13_lv_nmos  0.5     1       1   Gate pull-down, long for low leakage at 125 C
   XRD           rppd          0.5     389     –   200 kohm one-shot resistor
   XCD           cap_cmim      27.1    27.1    –   1.1 pF, 730 um2
   XMI1, XMI2    lv MOS        0.3, 1  2, 0.5  1   Low-threshold inverter, ends the boost
   XMJ1, XMJ2    lv MOS        2, 0.3  0.5, 1  1   High-threshold inverter, opens the bypass
   XMA1 to XMA4  lv MOS        1       0.13    1   NAND of EN and DLN2
   XMB1 to XMB4  lv MOS        1, 0.5  0.13    1   BYP and BYPD inverters
   XMC1 to XMC4  lv MOS        1       0.13    1   NAND of EN and DLN1
   XMC5 to XMC8  lv MOS        1, 0.5  0.13    1   BST and BSTD inverters
   XMS1          sg13_lv_nmos  16      0.13    1   Bypass, wide for the low overdrive near 0.6 V
   XMS2          sg13_lv_pmos  24      0.13    1   Bypass, channel charge near that of XMS1
   XMP4          sg13_lv_pmos  96      0.52    16  Boost copy, four times XMP2
   XMP5          sg13_lv_pmos  16      0.13    1   Boost enable, four times XMP3
   XMN2          sg13_lv_nmos  16      0.52    4   Boost diode, four times XMN1
   XMS3, XMS4    lv MOS        16      0.13    1   Boost switch, as wide as XMS1
   ============  ============  ======  ======  ==  ==============================================

Current densities and gm/ID are from tables/nmos_gmid.csv and tables/pmos_gmid.csv at
L 0.5 um. The estimated wire loads are 10 fF on the gate and the diode node, 15 fF on IDCO,
5 fF on the boost node, BYP, BYPD and BSTB, 3 fF on BYPB, BST and BSTD and 2 fF on DLY. The
block holds 35 transistors, two rppd resistors and two cap_cmim capacitors, and the two
capacitors take 9400 um2.

4. Gate filter and noise
========================

The corner of RF and CF is given below at the three corners, from an AC run of XRF and XCF
alone with the kit models (ngspice, outside the benches). The corner moves with the rppd
sheet, its temperature coefficient and the cap_cmim corner, and stays below the 160 kHz
of the jitter budget (LESCA architecture, section 4) at fast.

.. table:: Gate filter corner (AC run of XRF and XCF, kit models)

   ============================  =======  =======  =======
   Figure                        typ      slow     fast
   ============================  =======  =======  =======
   Corner (kHz)                  123.9    100.3    154.3
   RD (kohm)                     197.7    221.9    176.2
   ============================  =======  =======  =======

Above the corner the filter removes the noise of lesca_bias, the PMOS mirror and XMN1,
which reaches the tail multiplied by 44. What is left there is the thermal noise of RF,
the residue of the bias and mirror, and the channel noise of XMT itself. Below the corner
nothing is removed. Once the corner lies well below the loop bandwidth, the phase error
that RF leaves inside the loop scales with kT/CF rather than with RF, so CF was made large
and RF followed from the corner.

The noise sources of the DCO were estimated before and after this design by
``python3 benches/noise.py`` run through ``signoff sim`` at ``--corner typ``, as a bench
of its own outside the sign-off configuration, at band 14 and integral 43.34. The method
is given in the noise and spur datasheet section. Every figure is an estimate from
simulated sensitivities and device noise on the schematic. The first cut is the tail with
the 10 kohm and 1 pF filter and every mirror device at L 0.26 um.

.. table:: DCO noise at typical before and after (noise.py, --corner typ, schematic estimate)

   ==========================================  ===========  ===========
   Figure                                      First cut    This design
   ==========================================  ===========  ===========
   dco_tail WHITE (Hz²/Hz)                     165          0.451
   dco_tail FLICKER (Hz³)                      3.18e8       9.59e7
   dco_tail L(1 MHz) (dBc/Hz)                  -96.2        -103.2
   Tail current noise at 10 kHz (A²/Hz)        2.76e-16     2.49e-16
   Tail current noise at 1 MHz (A²/Hz)         4.16e-18     7.23e-20
   Fitted W_i (A²/Hz)                          1.42e-18     0 (clipped)
   Fitted K_i (A²)                             2.75e-12     5.76e-13
   Pushing (kHz/uA) at the tail current (mA)   -10.8, 4.57  -12.9, 4.60
   dco_core L(1 MHz) (dBc/Hz)                  -124.4       -124.4
   Differential swing in the noise run (V)     0.877        0.854
   CPU of the noise runs (s)                   124          117
   ==========================================  ===========  ===========

The tail current noise falls by 17.6 dB at 1 MHz and by 0.4 dB at 10 kHz. The pushing moved
from run to run between -12.2 and -12.9 kHz/uA on the same steady-state netlist. The run gave
dco_tail as WHITE + FLICKER / f, fitted to the tail's ``.noise`` from 10 kHz to 1 MHz. That
form cannot follow a spectrum that falls faster than 1/f above the filter corner. The fit
clipped W_i at zero and put the rest into K_i, so at 1 MHz it read 9.0 dB above the
simulated density and at 10 kHz 6.4 dB below it. noise.py has since moved the fit to
300 kHz to 3 MHz, so the dco_tail and fitted W_i and K_i rows of this design cannot be made
again on the present source, while the ``.noise`` densities and the pushing do not depend on
the fit. Taken from the simulated density at 1 MHz with the same pushing, L(1 MHz) of the
tail is -112.0 dBc/Hz (computed here from the run's own figures, not printed by the bench).

The contributions to the tail current noise were read from the same ``.noise`` decks, on
the first cut and on this design, with the output of each device at 10 kHz and 1 MHz. They
are listed below. A dash marks a device outside the eight largest at that frequency.

.. table:: Tail current noise by device at typical (.noise of the tail deck, schematic, A²/Hz)

   ===============================  ==========  ==========  ==========  ==========
   Devices                          First cut   First cut   This        This
                                    10 kHz      1 MHz       10 kHz      1 MHz
   ===============================  ==========  ==========  ==========  ==========
   lesca_bias MN1, MP1, MP2         1.98e-16    2.92e-18    2.15e-16    4.24e-20
   Tail mirror XMP1, XMP2, XMN1     6.72e-17    7.43e-19    2.24e-17    1.5e-21
   XRF, thermal                     –           2.30e-19    –           1.93e-20
   XMT                              –           –           –           2.87e-21
   Total                            2.76e-16    4.16e-18    2.49e-16    7.23e-20
   ===============================  ==========  ==========  ==========  ==========

For this design the 1 MHz mirror entry is XMN1 alone, since XMP1 and XMP2 are outside the
eight largest. The larger mirror cut its own share at 10 kHz by a factor of three. Below the corner the
tail's noise is now the flicker noise of the bias core, which the mirror multiplies by 44
and which no filter in the tail can remove inside its own bandwidth. A larger gate area
in lesca_bias would be needed to lower it further.

5. Start-up
===========

The startup bench ramps the supply from 0 V in 20 ns with no initial conditions, enables
lesca_bias at 25 ns and the DCO at 100 ns through 50 ohm, at band 16 and fine code 32 with
lesca_div2 on the tank, and runs to 220 ns. The start-up time runs from the DCO enable
until the half-cycle peak of OUTP - OUTN first reaches 90 % of its median over the last
12 ns of the run. The mean of TAIL over the last 22 ns is then held by a source in a second
run of lesca_bias and lesca_dco_tail alone, with IDIV held at its own mean, from the same
supply ramp and enables to 900 ns. In that run the bypass opens where BYP falls through
VDD/2. The step is the change of the tail current from its mean 10 to 2 ns before the
opening to its mean 5 to 15 ns after it, and the drift is the change to its mean 300 to
310 ns after the opening, both relative to the current before. The tail current is the
mean over the last 10 ns. A bypass that never closes or never opens, a record that ends
within 310 ns of the opening, or a tail current below 0.1 mA is an error.

The results are listed below. All figures are from the schematic.

.. table:: Start-up and bypass (signoff sim signoff/lesca.toml startup --corner CORNER, schematic)

   ==================================  =======  =======  =======
   Figure                              typ      slow     fast
   ==================================  =======  =======  =======
   DCO start-up from EN (ns)           30.1     49.1     19.9
   Differential peak (V)               0.846    0.707    0.999
   Mean TAIL voltage (V)               0.670    0.601    0.728
   Bypass opens after EN (ns)          174.9    226.5    140.3
   Tail current step at opening (%)    +0.007   +0.025   -0.103
   Drift 300 ns after opening (%)      +0.008   +0.034   -0.083
   Tail current (mA)                   4.617    4.248    5.271
   Bias settling from EN (ns)          10.65    15.05    7.37
   CPU of the bench (s)                486      367      446
   ==================================  =======  =======  =======

The start-up rows of the specification (bias settling at most 500 ns, DCO start at most
300 ns, oscillation) are met at the three corners. The first cut, with its 16 MHz filter
and no bypass, started in 47.8, 64.0 and 44.7 ns in the same bench.

The bypass opens 75 ns before the band search at slow. The step at the opening is below
0.03% at typical and slow and -0.10% at fast. At typical it is 0.35 uA, a gate step of
about 0.01 mV at the gm/ID of XMT, and with the pushing of the noise run it moves the DCO
by about -5 kHz. At fast it is -5.4 uA, or about +57 kHz with the pushing of -10.6 kHz/uA
from the noise and spur datasheet section at fast. The drift over the next 300 ns is of
the same size and sign as the step, and continues with the 1.3 us constant of the filter.

The start-up run is solved with KLU, and the bypass run with the default solver of
ngspice. The start-up run keeps its 220 ns and its 20 ps maximum step, because the start-up
and the swing are judged against the last 12 ns, and because the tank grows from 100 to
125 ns at that step. The bench at typical before and after the change of solver is compared
below. The first column is commit 291f181. The second is the same commit with KLU in both
runs, and the third is commit 3377ff4, which leaves the bypass run on the default solver.
Every run used the command of the table above (schematic).

.. table:: Startup bench at typical with each solver (signoff sim, schematic)

   ==================  ==========  ==========  ==========
   Figure              291f181     KLU, both   3377ff4
   ==================  ==========  ==========  ==========
   bias_settle_ns      10.65       10.65       10.65
   bias_idco_ua        104.44      104.44      104.44
   bias_idiv_ua        102.23      102.23      102.23
   bias_power_uw       293.61      293.60      293.60
   dco_start_ns        29.532      29.676      29.676
   dco_swing_v         0.83582     0.83616     0.83616
   tail_v              0.66477     0.66373     0.66373
   bypass_open_ns      174.88      174.88      174.88
   bypass_step_pct     0.007465    0.0074657   0.0074657
   bypass_drift_pct    0.0084709   0.0084717   0.0084717
   tail_ma             4.6111      4.6099      4.6099
   CPU (s)             381.8       298.0       396.2
   ==================  ==========  ==========  ==========

The two KLU runs gave the same figures, and their CPU differs mostly because the machine
carried other work (load average 4 to 6 on 8 cores). Run by hand one after the other, the
start-up deck took 439.0 CPU s with the default solver and 361.8 s with KLU, and gave the
figures of the bench runs. On its first 50 ns, run by hand in turn, the default solver took
29.4 to 43.6 CPU s and KLU 23.6 to 25.5 s.

dco_start_ns is read at the half-cycle peaks of OUTP - OUTN, 0.157 ns apart at typical, and
it moved by one peak (0.144 ns). The peak before it read 0.891 of the final swing with the
default solver and 0.899 with KLU, against the threshold of 0.9. The tank grows from the
numerical residue left at the DCO enable, so a change of solver can move the start by a
peak. The other figures moved by 0.16% at most, tail_v by -1.0 mV.

tail_v was the plain mean of the time points, and the solver takes its shortest steps in one
part of each cycle, so the mean leaned toward that part and held the bypass run's TAIL about
16 mV low. The bench now weights each point by the time that it spans, for tail_v, for the
divider bias that the bypass run holds and for the bypass run's current windows. The startup
bench at typical on commit bc1bf6e (schematic, 272.9 CPU s on a lightly loaded machine) gives
tail_v 0.68053 V, bypass_open_ns 174.88, bypass_step_pct 0.0074535, bypass_drift_pct 0.0084588
and tail_ma 4.6286, and the row figures of the table above. The bypass step and drift behind
design review finding DR-27 moved by less than 0.2%.

The bench on commit 3377ff4 was also run at slow and fast, one corner at a time on the shared
machine, with the figures below (schematic). Every row is met.

.. table:: Startup bench on commit 3377ff4 at slow and fast (signoff sim, schematic)

   ==================  ==========  ==========
   Figure              slow        fast
   ==================  ==========  ==========
   bias_settle_ns      15.05       7.41
   dco_start_ns        47.237      20.588
   dco_swing_v         0.69496     1.0105
   tail_v              0.59744     0.72826
   bypass_open_ns      226.5       140.3
   bypass_step_pct     0.025166    -0.1033
   bypass_drift_pct    0.033818    -0.082949
   tail_ma             4.2443      5.271
   CPU (s)             346.2       367.9
   ==================  ==========  ==========

The cuts below were tried at typical and dropped, each on the start-up deck or the bypass
deck of the second column, run by hand with KLU. That start-up run took about 276 s
(from its file times), and its bypass deck 20.3 s by hand. The bypass run took 20 to 22 s
in the bench runs with either solver, so it is left on the default solver.

.. table:: Start-up cuts tried and dropped (ngspice by hand on the bench's decks, typ, schematic)

   ======================================  ================  ====================================
   Cut                                     CPU (s)           Figures moved
   ======================================  ================  ====================================
   Start-up run at trtol 14                266 against 276   dco_start_ns +0.37 ns, swing +1.7%
   Start-up run at a 40 ps maximum step    330 against 276   dco_start_ns -1.19 ns
   Bypass run at a 50 ps maximum step      8.3 against 20.3  step 0.00747 to 0.00776 %
   Bypass run at a 100 ps maximum step     4.2 against 20.3  step 0.00747 to 0.00917 %
   ======================================  ================  ====================================

The trtol 14 run also moved tail_v by -15 mV. The 40 ps run was made while the machine was
loaded, so its CPU does not show its 1600 fewer time points. The step at the bypass opening
is the figure of design review finding DR-27, and it is kept at the 20 ps step.

6. Limits
=========

The items below were not run or are not covered.

* TAIL is held by a source at its mean voltage in the bypass run, so the ripple of the
  oscillating tail node at twice the DCO frequency, coupled to the gate through the
  capacitance of XMT, is not in the step. The start-up run, which has it, ends before the
  bypass opens.
* No mismatch run was made. The second phase of the bypass exists to take out the part of
  the gate voltage set by a mismatch between XMN2 and XMN1 or between XMP4 and XMP2, and
  how much of it is left at the opening has not been simulated.
* If EN falls and rises again before DLY has discharged (about 1 us), the boost and the
  bypass are shorter, and the tail then settles through the filter.
* The startup bench has not been run at the four corner crossings of
  crossings/lesca_crossings.toml (``make crossings``).
* The start-up run judges the final swing over 208 to 220 ns, during the second phase of
  the bypass. There the tail current is still 0.3 to 0.6% below its final value at typical
  and 1.2 to 1.6% below at slow (standalone runs with TAIL held), so the judged swing is
  low by about as much.
* The figures of section 4 were made at typical alone.
