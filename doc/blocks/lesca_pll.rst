.. ==========================================================================
.. lesca_pll.rst  whole analog loop datasheet
.. ==========================================================================

============================
lesca_pll, whole analog loop
============================

1. Design
=========

lesca_pll holds every analog block of LESCA and the loads between them. lesca_refbuf
squares REFIN into CLK_REF, which clocks lesca_bbpd and the logic. lesca_dco (coil, core,
tail and 64 fine units) drives lesca_div2, whose I and Q outputs feed two differential
lesca_cml2cmos buffers, one giving STB0 and STB180 and the other STB90 and STB270. STB0
clocks lesca_div16, whose OUT and OUTB are the D and DB inputs of the detector. lesca_bias sinks the currents of the DCO tail (idco) and the divider (idiv). The
logic is not part of the subcircuit. It reaches the analog blocks through the ports of
section 2, and in the testbenches it runs in d_cosim.

Each strobe carries 100 fF for the PHY's clock input. STB0 also clocks lesca_div16, so the
other three phases carry a dummy of 40 fF each, equal to the estimated clock input of the
divider. Every net between blocks has an estimated wire load (Cwire_<net>). The file
instantiates its children and never includes them, so a deck must include the leaf cells,
lesca_coil and lesca_dco before it.

2. Ports
========

The ports are listed below in netlist order. A single VDD and VSS pair supplies every
block.

.. table:: Ports of lesca_pll

   ==============  ===  =============================================================
   Port            Dir  Function
   ==============  ===  =============================================================
   REFIN           in   100 MHz reference, into lesca_refbuf
   STB0            out  Strobe phase 0, also the clock of lesca_div16
   STB90           out  Strobe phase 90
   STB180          out  Strobe phase 180
   STB270          out  Strobe phase 270
   CLK_REF         out  Squared reference, clock of the detector and the logic
   PD_EARLY        out  Detector decision, high when the feedback edge came first
   S0..S7          out  Johnson state of lesca_div16
   B0..B4          in   Coarse band code, B4 most significant
   F0..F63         in   Thermometer code of the fine units
   BIAS_EN         in   Enables lesca_bias
   DCO_EN          in   Enables the DCO tail
   DIV_RST_N       in   Holds lesca_div16 at state zero while low
   VDD             pwr  Supply
   VSS             pwr  Ground
   ==============  ===  =============================================================

3. Loads
========

The loads placed in lesca_pll are listed below. Capacitors of the circuit are cap_cmim,
and the wire loads are ideal.

.. table:: Loads of lesca_pll

   ============================  ===============  ==========================================
   Element                       Value            Net
   ============================  ===============  ==========================================
   XCstb0 .. XCstb270            100 fF each      STB0, STB90, STB180, STB270
   XCdum90, XCdum180, XCdum270   40 fF each       STB90, STB180, STB270
   Cwire_dcop, Cwire_dcon        8 fF             DCO outputs to lesca_div2
   Cwire_ip .. Cwire_qn          4 fF             CML I and Q to the buffers
   Cwire_stb0 .. Cwire_stb270    10 fF            Strobe routes
   Cwire_fb, Cwire_fbb           5 fF             lesca_div16 to the detector
   Cwire_clk_ref                 10 fF            Reference clock to the detector and logic
   Cwire_idco, Cwire_idiv        5 fF             Bias currents
   ============================  ===============  ==========================================

4. Whole transistor loop run
============================

The whole transistor loop run (benches/loop.py, bench loopwhole, started by
``make loop-whole``) closes lesca_pll around lesca_ctrl, which runs in d_cosim
from build/cosim/lesca_loop_cosim.so. The logic's outputs reach the analog blocks through
a 150 ps d_buffer and a dac bridge with 50 ps edges, and CLK_REF, PD_EARLY and S0..S7 reach
the logic through adc bridges of 10 ps delay at VDD/2. The supply comes through 1 ohm, the
ground return through 1 ohm, and the reference from a 50 ohm source with 100 ps edges.

The whole loop costs 2.9 to 4.4 CPU seconds a ns of transient once the DCO swings (loop
bench section and section 6), far more than the 30 minutes a corner that the specification
allows for the sign-off loop run. The sign-off loop bench (benches/looptwo.py, run as the second mode
of the model bench, ``benches/model.py loop``) therefore uses the two runs that the
specification allows, and is described in the loop bench section. The whole run takes the
steps below at the corner of the run, with no result shared with other benches.

1. An 18 ns run of lesca_pll at band 16 and fine 32, read from 12 ns, gives the settled
   swing, common mode and the tail diode's mean voltage, on which the tail's one-shot
   settles the gate in the product. It is made again for 40 ns where the two halves of its
   window disagree (loop bench section 2). Up to five 4.5 ns runs then find the tail gate
   .ic that starts later runs within 0.4 mV of that voltage, and the tank's step whose first
   two cycles swing within 1% of the read window's swing.
2. Fixed-code runs of 4.5 ns on the settled swing, read from 2 ns, take both fine ends of up
   to four bands and find the band whose fine range holds 3.2 GHz between units 4 and 60.
   The integral from the chord between the fine ends is corrected by one more read at its
   nearest code.
3. Fifteen short runs of lesca_refbuf, lesca_div16 and lesca_bbpd (one probe and 14
   bisection steps from a bracket of 100 ps either side) find the detector's balance point,
   the offset t_fb - t_ck at its pins for equal early and late decisions.
4. A 200 ns run of the logic alone on a 100 MHz reference gives the reference edges on which
   lesca_ctrl enables the DCO and starts gear 1. In the loop run the register writes and the
   bias wait then run on a 2 ns reference, and the DCO wait is stretched to 160 ns.
5. The loop run stops on the first feedback edge and moves the 100 MHz source, 2.5 ns after
   a rising edge while it is high, so that the second feedback edge lands 30 ps after the
   balance point, with the DCO period measured over the 64 tank cycles before the first. It then runs until 60 cycles after the lock output rises, or 300 cycles.

The time error of a cycle is t_fb - t_ref - balance, with t_ref the rising edge of CLK_REF
and t_fb the rising edge of the divider's OUT at VDD/2, so a feedback edge that leads gives
a negative error. The run is locked when the lock output is high through every one of the
last 60 cycles and every error there is within 5 ps. The figures are listed below.

.. table:: Figures of the whole-loop run

   ========================  ============================================================
   Figure                    Meaning
   ========================  ============================================================
   locked                    1 when locked as defined above
   gear_shift_cycle          First reference cycle in the tracking gear, -1 if none
   lock_rise_cycle           Cycle from which the lock output stays high, -1 if none
   cycles                    Cycles run
   first_error_ps            Placed first error
   final_error_ps            Mean time error over the last 60 cycles
   worst_error_last60_ps     Largest magnitude of the time error over the last 60 cycles
   band, integral            Warm-start band and integral (fine units)
   balance_ps                Detector balance point, t_fb - t_ck
   settled_gate_offset_mv    Tail gate of the 40 ns run less the tail diode's mean
   loop_cpu_s                CPU seconds of the loop run
   cpu_s                     CPU seconds of the whole bench
   ========================  ============================================================

5. Power testbench
==================

The power bench (benches/power.py, bench power) places the blocks of lesca_pll flat, as its
netlist connects them, and gives each block its own 1 ohm path from the supply. Its run is
the loop bench's transistor run (loop bench section 3) on that split supply. The bench finds
the warm band and integral on the settled swing by its own runs, takes the reference edges
of the DCO enable and of gear 1 from a run of the logic alone, and feeds the register
writes and the bias wait from the 500 MHz start reference. The run stops on the first
feedback edge and moves the 100 MHz source so that the second lands 20 ps after a zero
offset at the detector's pins. The power needs the loop in lock, which the window rules
below judge, and not a placed first error, so the bench runs neither the detector's
balance bisection nor its pull table. The logic's power comes from tools/logic_power.sh, at
100 MHz from the synthesised netlist.

The DCO wait is 100 ns, where the loop bench waits 160 ns. The loop bench's wait lets the
DCO frequency settle for its placement, while the power needs only the tail current settled
after the boost, which ends 80 ns after the enable at typical. At typical the DCO is enabled
at 22 ns, the 100 MHz source starts at 122 ns, and the first feedback edge comes at about
132 ns. The power of every block is averaged from the placed edge (about 142 ns) over the
four feedback periods that follow, and the run ends at 187 ns. The whole transistor loop
costs about 3.4 CPU seconds a ns (bench power at commit 848f065, typical), so the run is
kept this short to hold the bench near 900 CPU seconds. Four whole feedback periods give
the mean of the dividers and the detector, whose activity repeats every period.

The window is accepted by the rules below. A window that breaks either rule, or a record
that is missing or cannot be read, stops the bench with an error.

.. table:: Lock rules of the power window

   ======  =================================================================================
   Rule    Requirement
   ======  =================================================================================
   period  Every feedback period within one band step (19.4 MHz, 60.6 ps) of 10 ns
   count   32 DCO cycles in every feedback period, counted on the tank's differential waveform
   ======  =================================================================================

The bench writes the window's cycle table (power_window.csv) and judges it as read back. It
also checks that ngspice averaged each block between the table's first and last feedback
edges, within one 6.25 ps time step. The figures that it prints are listed below.

.. table:: Figures of the power bench

   ========================  ============================================================
   Figure                    Meaning
   ========================  ============================================================
   total_mw                  Sum of the blocks and the logic
   <block>_mw                Mean power into the block's supply node over the window
   logic_mw                  Logic power from its synthesised netlist
   window_period_worst_ps    Feedback period less 10 ns, largest magnitude
   window_count_min, _max    Fewest and most DCO cycles in a feedback period
   band, integral            Warm band and integral (fine units)
   loop_cpu_s                CPU seconds of the loop run
   cpu_s                     CPU seconds of the whole bench
   ========================  ============================================================

The power of each block in lock is listed below, from bench power at the typical corner
(commit 8d67959, schematic, logic from its synthesised netlist).

.. table:: Power in lock, typical corner, schematic

   ===========  ======  =========================================================
   Block        mW      Contents
   ===========  ======  =========================================================
   dco          5.953   lesca_dco, with the tail's input mirror and the VL divider
   div2         3.408   lesca_div2
   buffers      5.037   both lesca_cml2cmos with the strobe loads
   div16        0.105   lesca_div16
   bbpd         0.006   lesca_bbpd
   refbuf       0.014   lesca_refbuf
   bias         0.045   lesca_bias without its output currents
   logic        4.040   tools/logic_power.sh, synthesised netlist
   total        18.607
   ===========  ======  =========================================================

The window ran at band 14 and integral 42.35, its feedback periods lay within 3.2 ps of
10 ns, and each held 32 DCO cycles. The DCO takes 32% of the total. Its 5.953 mW agrees
with the tail current of 4.617 mA that the startup bench gives at typical (lesca_dco_tail
datasheet, section 5), plus the two 0.1 mA branches of the tail's input mirror and the
0.15 mA of the fine bank's 8 kohm VL divider, about 4.97 mA or 5.94 mW at the block's
1.195 V. The currents that lesca_bias sinks at IDCO and IDIV are drawn through the paths
of the DCO and lesca_div2, so the bias row holds its core alone, where the bias
datasheet's 292 uW counts both outputs.

The DCO's power in the four periods was 5.944, 5.951, 5.957 and 5.959 mW, still rising as
the tail recovers from the end of its boost. The same bench with the loop bench's 160 ns
wait and five periods (commit 848f065 with that wait, typical, schematic) gave 5.960 mW
for the DCO and 18.614 mW in all, from a window 180 to 230 ns after the enable. In that
run the tank's peak fell by about 1% when the boost ended and was back within 0.2% of its
final value from 140 ns after the enable. Only the typical corner was run, as the power
row asks.

The bench took 1004 CPU seconds at commit 8d67959 (user plus system), 698 of them in the
loop run, on a machine that other runs kept at a load near 5.5 on its 8 cores. In the run
with the 160 ns wait the same block runs and the logic took 221 CPU seconds and the loop
3.37 CPU seconds a ns, which would give about 850 CPU seconds for the present bench.
Without the balance bisection and the pull runs the bench took 783 CPU seconds at typical
(signoff sim at commit 692158a) against 858 seconds at commit 2970623, with the total of
19.308 mW unchanged, and 738 seconds in the whole CI run of commit 72f9d61, 579 of them in
the loop run.

The logic's power now comes from its routed design (lesca_ctrl datasheet, section 10.3).
With it the bench gives 21.044 mW at typical, against 19.308 mW with the synthesised
netlist, as listed below (``signoff sim signoff/lesca.toml power --corner typ`` on the
working tree of commit 7c65499 with the flow files, 771.7 CPU seconds).

.. table:: Power in lock with the routed logic, typical corner

   ===========  ======
   Block        mW
   ===========  ======
   dco          5.954
   div2         3.409
   buffers      5.037
   div16        0.105
   bbpd         0.005
   refbuf       0.013
   bias         0.045
   logic        6.476
   total        21.044
   ===========  ======

6. Results
==========

Every figure below comes from the schematic at the typical corner. The runs were made on
the first cut of the strobe path (four single-ended lesca_cml2cmos buffers), the first cut
of the DCO tail and the logic and benches of that time, so none of them can be made again
on the present source. ``make loop-whole`` on the later design is reported in the loop bench
section, and the power of the present design in section 5. The figures come from
standalone runs of the bench's decks (run folder outside the repository), with a scratch
build of lesca_loop_cosim that held the enables high through the warm start. The warm band
and integral of the loop run were set directly from a 25 ns run of lesca_pll at fixed
codes, and the first error by two probes of the loop deck. The slow and fast corners were
not run.

The loop figures are listed below. The loop did not lock, as the failure note on the warm
codes explains, and doc/img/whole_loop_typ.png shows its time error and fine code.

.. table:: Loop figures, typical corner, schematic

   ======================  ===========  ==================================================
   Figure                  Value        Run
   ======================  ===========  ==================================================
   locked                  0            Standalone run of the loop deck, 200 cycles
   gear_shift_cycle        42           Same run
   lock_rise_cycle         none         Same run, the lock output stayed low
   final_error_ps          -114.7       Same run
   worst_error_last60_ps   124.9        Same run
   band, integral          15, 16.3     Set directly
   first error             22.8 ps      Same run, against a balance point of 3.19 ps
   cpu_s                   7963         Same run, ngspice alone
   ======================  ===========  ==================================================

The CPU of each part of the whole-loop run was measured in a standalone run of its functions, and
is listed below.

.. table:: CPU of the whole-loop run, typical corner

   =====================================  =======  =====================================
   Part                                   CPU (s)  Note
   =====================================  =======  =====================================
   Band search, three 3 ns runs           36       band 14, integral 43.3
   Settled run, 60 ns                     about    not yet run in the bench
                                          240
   Balance point, 15 short runs           55       3.19 ps
   Operating point                        3
   Probe, up to the first feedback edge   399      one or two probes
   Loop, 200 cycles                       7963     about 4.4 s per ns of loop
   =====================================  =======  =====================================
