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
tail and 64 fine units) drives lesca_div2, whose I and Q outputs feed four lesca_cml2cmos
buffers. STB0 clocks lesca_div16, whose OUT and OUTB are the D and DB inputs of the
detector. lesca_bias sinks the currents of the DCO tail (idco) and the divider (idiv). The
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

4. Loop testbench
=================

The loop bench (benches/loop.py) closes lesca_pll around lesca_ctrl, which runs in d_cosim
from build/cosim/lesca_loop_cosim.so. The logic's outputs reach the analog blocks through
a 150 ps d_buffer and a dac bridge with 50 ps edges, and CLK_REF, PD_EARLY and S0..S7 reach
the logic through adc bridges of 10 ps delay at VDD/2. The supply comes through 1 ohm, the
ground return through 1 ohm, and the reference from a 50 ohm source with 100 ps edges.

The bench runs these steps at the corner of the run, with no result shared with other
benches:

1. Three to five runs of lesca_pll at fixed codes, 3 ns each from .ic, find the band whose
   fine range holds 3.2 GHz between units 4 and 60, and the integral by interpolation
   between its fine ends.
2. Fourteen short runs of lesca_refbuf, lesca_div16 and lesca_bbpd bisect the detector's
   balance point, the offset t_fb - t_ck at its pins for equal early and late decisions.
3. An operating point of lesca_pll with the enables high gives the start values of the
   bias and tail nodes.
4. A probe of the loop deck, halted after the first feedback edge, sets the reference delay
   that makes the first time error 30 ps. A second probe runs when the divider's release
   fell within 60 ps of a STB0 edge.
5. The loop runs 200 reference cycles from a warm start in gear 1.

The time error of a cycle is t_fb - t_ref - balance, with t_ref the rising edge of CLK_REF
and t_fb the rising edge of the divider's OUT at VDD/2, so a feedback edge that leads gives
a negative error. The run is locked when the lock output rises and stays high to the end,
and the error stays within 5 ps over the last 60 cycles. The figures are listed below.

.. table:: Figures of the loop bench

   ======================  ==============================================================
   Figure                  Meaning
   ======================  ==============================================================
   locked                  1 when locked as defined above
   gear_shift_cycle        First reference cycle in the tracking gear
   lock_rise_cycle         Cycle from which the lock output stays high, -1 if it falls
   final_error_ps          Mean time error over the last 60 cycles
   worst_error_last60_ps   Largest magnitude of the time error over the last 60 cycles
   band, integral          Warm-start band and integral (fine units)
   cpu_s                   CPU seconds of the 200-cycle run
   ======================  ==============================================================

5. Power testbench
==================

The power bench (benches/power.py) places the blocks of lesca_pll flat, as its netlist
connects them, and gives each block its own 1 ohm path from the supply. It finds the band
and integral and the warm operating point as the loop bench does, runs 20 reference cycles
from a warm start, and averages the power into each block over cycles 10 to 20, after the
divider's release. The logic's power comes from tools/logic_power.sh, at 100 MHz from the
synthesised netlist.
