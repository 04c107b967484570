.. ==========================================================================
.. lesca_ctrl.rst  loop logic datasheet
.. ==========================================================================

==========================
lesca_ctrl, the loop logic
==========================

1. Design
=========

lesca_ctrl is synthesisable SystemVerilog under ``rtl/``, one module a file, clocked by
clk_ref alone. It brings the oscillator up, picks the coarse band by counting DCO cycles
through the divide-by-16 state, presets the fine integral, and then closes the loop through
a proportional-integral filter with three gears and a first-order delta-sigma modulator
into the 64-unit thermometer code of the varactor bank. A lock detector watches the same
divider state for slips and for a lock on the wrong feedback edge.

Two signals use the falling edge of clk_ref. pd_early is captured there because the
detector decision settles up to 260 ps after the rising edge, which fixes the loop latency
at one cycle plus the clock-to-output time of the fine code. The captured decision has only
half a cycle to reach the flops, so the filter, the modulator and the lock detector form the
results for both decisions from rising-edge state and the decision only selects between
them (see the failure note on the half-cycle path). div_rst_n is driven from a
falling-edge flop, so the divider is released half a cycle before a rising edge and its
first feedback edge lands within one 1.6 GHz period of that edge.

rst_n asserts every flop asynchronously through a two-flop synchroniser, which releases the
internal reset on the second rising edge of clk_ref after rst_n rises. The source of rst_n
can therefore release it at any phase of clk_ref. Register writes are ignored until the
internal reset releases.

The module hierarchy is listed below.

.. table:: Modules

   ===============  ==========================================================
   Module           Function
   ===============  ==========================================================
   lesca_ctrl       Top level, falling-edge flops, fine-code source select
   lesca_regs       Register block
   lesca_seq        Start-up sequencer, band search, fine preset, gears, band hop
   lesca_sync       Two-flop synchroniser (divider state, reset release)
   lesca_johnson    Johnson decode, per-cycle change, slip and state tests
   lesca_count      Sum of the change over a window
   lesca_divide     Restoring divider for the secant preset and the band step
   lesca_pi         PI filter, 7.9 format, saturating
   lesca_dsm        Delta-sigma modulator and thermometer code
   lesca_lock       Lock and loss-of-lock detector
   ===============  ==========================================================

2. Ports
========

The ports are those of the architecture, in this order.

.. table:: Ports of lesca_ctrl

   ===========  =====  =====  ===========================================================
   Port         Dir    Width  Meaning
   ===========  =====  =====  ===========================================================
   clk_ref      in     1      Reference clock, 100 MHz
   rst_n        in     1      Reset, asynchronous assert, synchronous release
   pd_early     in     1      BBPD decision, high when the feedback edge leads
   div_state    in     8      Johnson state S7..S0 of lesca_div16, asynchronous
   bias_en      out    1      Bias enable
   dco_en       out    1      DCO tail enable
   div_rst_n    out    1      Divider reset, changes on falling edges of clk_ref only
   band         out    5      Coarse bank code, 0 has every switch off
   fine         out    64     Thermometer code, fine[k] high when the code exceeds k
   locked       out    1      Lock declared
   lol          out    1      Lock lost and not yet regained
   cal_fail     out    1      Calibration failed, held until a restart
   reg_addr     in     4      Register address
   reg_wdata    in     16     Register write data
   reg_we       in     1      Register write strobe, sampled on the rising edge
   reg_rdata    out    16     Read data, registered, valid one cycle after the address
   ===========  =====  =====  ===========================================================

3. Operation
============

3.1 Divider state
-----------------

div_state passes through two flops. The Johnson index is the number of ones when S7 is
low and 16 minus that number when S7 is high, so the reset state reads 0 and the feedback
(S7) rises on the change into index 8. The change from one cycle to the next is taken
modulo 16 into -8..7. Summed over W cycles it is the count of DCO cycles against 32 per
reference cycle, and one count is 1.56 MHz at W = 128. A change outside -1..+1 is a slip.

3.2 Start-up and calibration
----------------------------

The sequencer raises bias_en on the first rising edge after the internal reset releases
(the third after rst_n rises), waits 50 cycles, raises dco_en and waits 30 cycles. The divider is then released and the band search runs as a successive
approximation from the top bit, with the fine code at 32. Each decision waits 6 cycles
for the synchroniser and then counts one window (W = 64 for bits 4 and 3, 128 for the
rest). A bit is kept when the count is zero or above, because more capacitance lowers the
frequency.

The fine preset counts at codes 16 and 48 and takes the secant through the two counts,
code = 16 + 32 n1 / (n1 - n2). The preset is accepted inside a window that leaves a drift
margin m on both sides, m..64 - m, with m = 10 at reset (10..54). A code below m moves the
band down one step and a code above 64 - m moves it up one step, and the preset repeats, at
most twice and never past band 0 or 31. Calibration fails when band 0 needs a code below 0
or band 31 needs one above 64. It also fails when the second count is not below the first,
since the fine bank then has no usable gain. On failure the sequencer holds, raises
cal_fail and waits for a restart.

Once a preset is accepted, the divider runs a second time to find the band step S in fine
units, which the band hop of section 3.4 needs. The last two decisions of the band search
count adjacent bands (the trial of bit 0 lies one band above or below the trial of bit 1)
at code 32 with the same window as the preset. S is 32 times the magnitude of c1 - c0
divided by n1 - n2, where c1 and c0 are the counts of the bit 1 and bit 0 trials and
n1 - n2 is the preset spread. S is held in 7.5 format and is 30 units at reset, which is the
value of the frequency plan at typical. A warm start keeps the present S. One count is 1.56
MHz, or about 2.4 units at typical, so S is known only to a few units. The model cases
measured 27.4 and 29.5 units against a true 29.8.

The margin of 10 units (about 6.5 MHz, or 2000 ppm of 3.2 GHz) is the tank drift the loop
can follow after calibration before the integral reaches the hop threshold, or a rail when
the hop is off. The band step is about 32
fine units at typical and 43 at slow, so the 44-unit window at m = 10 always contains a
preset in some band, and one move is enough away from band 0 and 31. A larger margin can
leave a gap between bands at slow. At band 0 and 31 a preset outside the window is kept,
because no further move is possible.

3.3 Acquisition and tracking
----------------------------

Acquisition loads the integral with the preset code, holds the divider in reset for two
cycles and releases it on the following falling edge. The first decision that sees the new
phase is used on the second rising edge after the release. Gear 0 runs for 128 updates,
gear 1 for 32, and the tracking gear after that. At each gear shift the integral is
replaced by the mean of y over the last 16 updates of the old gear, because the faster gear
leaves the integral off by several of its own steps, which the tracking gain would need
hundreds of cycles to remove (see the failure note on the gear-shift offset).

A warm start (control bit 2) takes the band and integral from registers 2 and 3, raises
both enables at once and enters gear 1 directly.

With auto-restart set, a loss of lock restarts the loop according to its cause, as listed
below. lol stays high from the loss until lock is declared again.

.. table:: Restart after a loss of lock

   ===============================  ========================================================
   Cause                            Restart
   ===============================  ========================================================
   Integral at 0 or 64              Band search, fine preset and acquisition from gear 0,
                                    without the bias and DCO waits
   Slip, or index away from the     Acquisition from gear 0 in the stored band, starting
   rise state                       from the present integral
   ===============================  ========================================================

An integral at a rail in tracking means the band no longer reaches 3.2 GHz, so only a new
band search can recover. With the band hop of section 3.4 this happens at band 0 or 31,
with the hop turned off, or when the tank drifts faster than the tracking gear follows. The
other restart keeps the present integral rather than the stored preset, because after a
drift the preset can be further from the needed code than gear 0 can move in its 128
updates (16 units). When the loop loses lock while following a drift, the integral keeps
moving toward the needed code over the following passes, reaches a rail if that code is
outside the band, and the next loss starts a band search (see the failure note on the drift
relock).

The cycle counts of a cold start without a band move are given below. Each band move
adds one preset of 295 cycles (2.95 us).

.. table:: Cold-start schedule at the reset values

   =====================  ==============================  ======
   Step                   Cycles                          us
   =====================  ==============================  ======
   Reset synchroniser     2                               0.02
   Bias and DCO waits     50 + 30                         0.80
   Band search            2 x (6 + 64) + 3 x (6 + 128)    5.42
   Fine preset            2 x (6 + 128) + 27 (divide)     2.95
   Band step              28 (divide)                     0.28
   Acquisition            4 + 128 + 32                    1.64
   Lock window            64                              0.64
   Total                                                  11.75
   =====================  ==============================  ======

3.4 Band hop in tracking
------------------------

The DCO drifts by about -30 ppm/K. A standalone run of the schematic DCO at typical process
(band 16, 1.2 V) gave 3.1982 GHz at -40 C and 3.1822 GHz at 125 C, a fall of 16 MHz or
about 26 fine units over the temperature range, which is more than the preset margin. The
loop therefore moves the band by one step while it tracks, so that the fine integral stays
away from its rails.

A hop is taken in the tracking gear with locked high, when the integral reaches the hop
threshold T (6 units at reset) from either rail. At 64 - T or above, more capacitance is
needed, so the band moves up by one and the integral falls by S. At T or below, the band
moves down by one and the integral rises by S. The integral is loaded on the cycle after
the decision and the band changes one cycle later, because the new integral reaches the
fine code through the modulator one cycle after the load. The filter then runs gear 0 for
its 128 updates and gear 1 for its 32 and returns to tracking. While these gears run, a
slip or the state test still raises a loss, but locked is otherwise held high and no new
lock window is run. The stored band follows the hop, so a later loss restarts in the new
band.

Recovery starts in gear 0 because S is known only to a few units. In the behavioural model,
with S forced to 20, 26, 36 and 39 units (true 29.8), the hop held lock with a worst phase
error of 338 ps. Recovery in gear 1 alone (CONTROL bit 7) lost lock through the state
test when S was 26 or 33 units (see the failure note on the hop recovery gear), so it is
kept only as an option.

A hop beyond band 0 or 31 is refused, and the integral then runs on to the rail, where the
rail rule of section 3.3 restarts the band search. A threshold of 0 turns the hop off, and
so does manual band. The threshold sits in CONTROL, so every CONTROL write must carry it. A
write of 0x004D, as in the warm start of the co-simulation wrapper, turns the hop off. The
hop count in STATE counts the hops taken, saturates at 15 and is cleared by a restart.

3.5 Loop filter and modulator
-----------------------------

The filter computes I += Ki e and y = I + Kp e with e = +1 when pd_early is high and -1
otherwise. I and y are 16-bit words with 7 integer and 9 fractional bits and both saturate
at 0 and 64. A higher y turns more units on and lowers the frequency. Ki is Kp shifted right
by the Ki shift field (5 at reset, so Ki = Kp/32 in every gear). The tracking Kp is 32 LSB
(0.0625 unit), which makes Ki exactly one LSB. The active Kp, Ki and their sum are held in
flops, so a gear shift or a gain write takes effect one update later. The reset gains are
given below.

.. table:: Gains at reset, in LSB of 1/512 unit

   ========  ====  ===  =======
   Gear      Kp    Ki   Updates
   ========  ====  ===  =======
   0         2048  64   128
   1         512   16   32
   Tracking  32    1    no limit
   ========  ====  ===  =======

The modulator adds y, the residue of the last cycle and one LSB of dither from a 16-bit
LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1). The integer part, clamped to 0..64,
sets the thermometer code, and the 9-bit fraction is kept as the residue. The 64 outputs
come straight from flops. Outside acquisition the modulator is bypassed and the code is the
integer part of the calibration level or of the manual code.

3.6 Lock detector
-----------------

In the tracking gear the detector runs 64-cycle windows. Lock is declared at the end of a
window in which no slip was seen, the sampled index stayed within 2 of the rise state, and
the early and late counts differ by 16 or less. A slip, an index more than 2 from the rise
state, or the integral at either rail clears locked and raises lol, and lol stays high
until lock is declared again. A loop locked on the falling feedback edge samples an index
near 0 and is rejected by the state test, and so is a steady slip, whose index walks
through every value.

4. Register map
===============

Registers are written on the rising edge of clk_ref when reg_we is high. Reads are
registered. The map is given below, with the reset value of every writable field.

.. table:: Register map

   ====  =============  ========  ========================================================
   Addr  Name           Reset     Fields
   ====  =============  ========  ========================================================
   0x0   CONTROL        0x0649    [0] enable, [1] restart (strobe, reads 0), [2] warm start
                                  (strobe, reads 0), [3] auto-restart, [4] manual band,
                                  [5] manual fine, [6] dither enable, [7] hop recovery in
                                  gear 1 alone, [12:8] hop threshold T in units (0 turns
                                  the hop off)
   0x1   MANUAL         0x2010    [4:0] manual band, [14:8] manual fine code, clamped to 64
   0x2   WARM_BAND      0x0010    [4:0] band for a warm start, [14:8] band step S in whole
                                  units (read only, 30 at reset)
   0x3   WARM_INTEGRAL  0x4000    [15:0] integral for a warm start, 7.9
   0x4   KP_GEAR0       0x0800    [15:0] Kp of gear 0
   0x5   KP_GEAR1       0x0200    [15:0] Kp of gear 1
   0x6   KP_TRACK       0x0020    [15:0] Kp of the tracking gear
   0x7   GEAR_CYCLES    0x2080    [7:0] gear 0 updates, [15:8] gear 1 updates
   0x8   WINDOWS        0x4080    [7:0] W for bits 2..0 and the preset, [15:8] W for bits 4..3
   0x9   WAITS          0x1E32    [7:0] bias wait, [15:8] DCO wait, in cycles
   0xA   LOCK           0x1028    [3:0] rise state, [6:4] state tolerance, [15:8] early-late
                                  tolerance
   0xB   LOCK_WINDOW    0xA540    [7:0] lock window, [11:8] Ki shift, [15:12] preset
                                  margin m, preset window m..64 - m
   0xC   STATE          read      [3:0] sequencer state, [5:4] gear, [11:8] Johnson index,
                                  [15:12] hop count
   0xD   BAND           read      [4:0] band, [6:5] band moves, [14:8] fine code
   0xE   INTEGRAL       read      [15:0] integral, 7.9
   0xF   STATUS         read      [0] locked, [1] lol, [2] cal_fail, [3] bias_en, [4] dco_en,
                                  [5] div_rst_n, [6] pd_sampled, [15:8] loss count
   ====  =============  ========  ========================================================

The sequencer states read from STATE are 0 idle, 1 bias wait, 2 DCO wait, 3 band search,
4 fine preset, 5 divide, 6 acquisition, 7 failed and 8 band step divide. A gear shorter than 16 updates skips
the averaging at its shift.

5. Co-simulation wrapper
========================

``benches/cosim/lesca_loop_cosim.sv`` wraps lesca_ctrl for ngspice d_cosim, in benches only.
It carries every signal in one input and one output vector, because vlnggen orders ports by
its own rules. When din[32] is set, the wrapper writes WARM_BAND, WARM_INTEGRAL and then
CONTROL = 0x004D on the first three rising edges after the internal reset of lesca_ctrl
releases, which are the third to fifth rising edges after rst_n rises. The warm start
takes effect on the next rising edge (the sixth after rst_n rises), when dco_en rises and
gear 1 begins. The wrapper takes the internal reset from lesca_ctrl, so its write
sequence follows the synchroniser. The gear and pd_sampled outputs are also read
hierarchically. Until the internal reset releases the wrapper drives the reset values of
lesca_ctrl (band 16, fine code 32, every other output low), because a reset that is low
from time zero gives the Verilated model no edge and its flops would otherwise read zero
until the first clock edge.

The bit map is given below.

.. table:: d_cosim vectors

   ========  ===================================  ========  ==============================
   din       Signal                               dout      Signal
   ========  ===================================  ========  ==============================
   0         clk_ref                              63:0      fine[63:0]
   1         rst_n                                68:64     band[4:0]
   2         pd_early                             69        bias_en
   10:3      div_state[7:0]                       70        dco_en
   15:11     warm band[4:0]                       71        div_rst_n
   31:16     warm integral[15:0], 7.9             72        locked
   32        warm start                           73        lol
   \         \                                    74        cal_fail
   \         \                                    76:75     gear (2 is tracking)
   \         \                                    77        pd_sampled
   \         \                                    79:78     zero
   ========  ===================================  ========  ==============================

In the d_cosim instance the input list runs from din[32] down to din[0] and the output list
from dout[79] down to dout[0], which is the order of ngspice's own shim. ``make cosim``
builds ``build/cosim/lesca_loop_cosim.so`` with ``ngspice vlnggen`` and the project's shim
``benches/cosim/verilator_shim.cpp``, which replaces the installed one because that one
cannot pass vectors wider than 32 bits (see the failure note on the cosim port width).
ngspice 45 crashes when a deck holds two d_cosim instances, so a deck holds one.

The smoke deck ``tests/cases/cosim_smoke.sp`` is run from the repository root with
``ngspice -b tests/cases/cosim_smoke.sp`` after ``make cosim``. It drives clk_ref through an
adc_bridge with every bridge delay set, warm-starts at band 10 and code 32 with pd_early
held high until 300 ns and low after it, and measures the fine count through a resistor
average of the 64 outputs.

6. Results
==========

Every figure below comes from the RTL or from the netlist synthesised from it. The
closed-loop cases use a behavioural DCO, divider and detector in ``tests/logic/loop_model.sv``
(band step 19.35 MHz, unit 0.65 MHz, no noise, no divider delay), not the project's loop
model, so their lock times are not the specification's figure. Drift is applied to that
model as a linear fall or rise of the DCO frequency, updated every reference cycle. The
four hop cases were also run against the RTL as it stood before the band hop, where hop_up,
hop_down, hop_gear1 and hop_clamp reported 4, 4, 5 and 2 failed checks. The tests were
run with ``/usr/bin/python3 -m pytest -q tests/test_logic.py`` (Icarus 13, Verilator 5.046,
ngspice 45), and all 31 passed. The results are given below.

.. table:: Test results

   ==========================  ================================================  ===========
   Test                        Checks                                            Result
   ==========================  ================================================  ===========
   tb_johnson                  Decode of all 16 states, change through wraps,    0 failed
                               slip flag
   tb_pi_dsm                   Thermometer for 0..70, modulator means 0.30,      0 failed
                               10.25, 32.50 and 63.90 within 0.005, PI known
                               answer, both rails in all three gears with no
                               fine step above 2 units
   tb_lock                     Lock in 60..72 cycles, slip, state 3 away, rail,  0 failed
                               slip every 67 cycles never locks, falling-edge
                               lock rejected, 3:1 imbalance never locks
   tb_loop cold                Band 16, lock at 12.55 us, mean 3.2000 GHz,       0 failed
                               phase error 2.1 ps
   tb_loop cold_early, _late   First feedback edge 620 ps early or late, lock    0 failed
                               at 12.55 and 13.19 us
   tb_loop carry               Target near the 15-16 carry, band 15, lock at     0 failed
                               12.55 us
   tb_loop fast_table          22 MHz band step, 0.55 MHz unit, lock at          0 failed
                               12.55 us
   tb_loop reach_band0         5 MHz inside band 0, preset 6.2 kept below the    0 failed
                               margin, lock at 12.55 us, no cal_fail
   tb_loop fail_low, _far      10 and 40 MHz above band 0, cal_fail at band 0    0 failed
   tb_loop fail_high, _far     10 and 40 MHz below band 31, cal_fail at band 31  0 failed
   tb_loop warm                Warm start from 30 ps, gear 1 at once, tracking   0 failed
                               at update 33, lock at cycle 97, div_rst_n moved
                               on falling edges only
   tb_loop warm_off1           Band one step off, relocks in band 15 at code     0 failed
                               60 and 3.2000 GHz
   tb_loop warm_off3           Band three steps off, ends with lol = 1 and       0 failed
                               locked = 0
   tb_loop preset5             27 MHz step during the search leaves code 5 in    0 failed
                               band 16, preset moves to band 15 (code 35),
                               lock at 15.55 us, LOCK_WINDOW reads 0xA540
   tb_loop preset5_margin4     Same with m = 4 and the hop off, stays in band    0 failed
                               16 at code 5, lock at 12.55 us
   tb_loop drift_slow          10 MHz fall over 200 us after lock, lock held,    0 failed
                               code 30 to 15, no loss
   tb_loop drift               40 MHz fall over 200 us, faster than tracking     0 failed
                               can follow, 15 slip losses and 5 lock drops, no
                               rail loss, hops to band 14, locked there at
                               3.2000 GHz 50 us after the drift ends, cal_fail
                               low throughout
   tb_loop drift_preset5       m = 4 and the hop off, preset code 5 in band 16,  0 failed
                               10 MHz fall over 200 us, 1 rail loss, band
                               search, relocked in band 14 at code 49
   tb_loop reset_phases        24 releases of rst_n at 1, 4999, 5001, 9999 ps    0 failed
                               and 20 random phases (seed 11) after random
                               assertions, internal reset asserted within 1 ps,
                               no unknown output for 90 cycles, bias_en on edge
                               3, dco_en on 53, band search on 83, then lock
   tb_loop hop_up              Preset code 50 in band 16, S reads 27 units,      0 failed
                               16 MHz rise over 200 us, one hop to band 17,
                               locked held, no loss, worst phase error 25 ps,
                               code 44 and 3.2000 GHz at the end
   tb_loop hop_down            Preset code 14 in band 16, S reads 29 units,      0 failed
                               16 MHz fall over 200 us, one hop to band 15,
                               locked held, no loss, worst phase error 18 ps,
                               code 20 and 3.2000 GHz at the end
   tb_loop hop_gear1           As hop_up with recovery in gear 1 alone, locked   0 failed
                               held, worst phase error 433 ps
   tb_loop hop_clamp           Preset code 14 in band 1, 30 MHz fall over        0 failed
                               400 us, one hop to band 0 with lock held, the
                               next hop refused, first rail loss in band 0,
                               band search, cal_fail at band 0, hop count 1
   cosim_smoke                 Fine count 32 from time zero, 33.4 after 300 ns   pass
                               early, 31.0 after late, gear 1 at 105.3 ns,
                               release 0.34 ns after a falling edge
   ==========================  ================================================  ===========

The logic was synthesised by ``tools/logic_power.sh`` (Yosys with read_slang, the kit's
typical 1.2 V 25 C library) and its power taken from OpenSTA report_power at 100 MHz. Data
inputs and every net that OpenSTA cannot propagate to toggle at 0.1 of the clock, and the
clock toggles at its rate. There is no placement, so no wire load is included. The figures
are given below.

.. table:: Synthesis and power, typical library, no wire load

   ======================  =========================
   Figure                  Value
   ======================  =========================
   Cells                   4287
   Flops                   582 (sg13g2_dfrbpq_1)
   Cell area               64,700 um2
   logic_mw                3.79
   ======================  =========================

The logic power is above its 2.0 mW share of the power budget. The band hop, with its
band step and hop count, added 40 flops and 0.28 mW. About 90% of the power is the
internal power of the flops, which are clocked every cycle. The reset synchroniser added
0.18 mW. About 0.06 mW of that is its two flops, whose output net toggles at the assumed
0.1 of the clock although the reset is static in operation. The rest is the 10 ns
transition that OpenSTA computes for one unbuffered flop driving the reset pins of 580
flops, so it will shrink once the reset net is buffered. Clock gating of the register
block and of the calibration datapath is the way to recover power, but it needs activity
from a simulation to show in OpenSTA, which otherwise gives a gated clock the full clock
rate. The total budget still stays well below the 40 mW limit.

7. Open items
=============

The band search, the fine preset and the restarts have been run only on the behavioural
model above, not in the project's loop model with noise, divider delay, the corner tables
or a random window phase. A frequency error beyond the pull-in range of gear 0 (a warm
start three bands off) gives decisions with no net sign, so the integral never reaches a
rail and the loop stays in lol without a band search. Where band 0 or 31 needs a code
within a few LSB of the rail, the integral can touch the rail in tracking and repeat the
band search.

The band hop has been run only on the behavioural model, with a noiseless DCO and a
linear drift. The tolerance of 20 to 39 units on S comes from standalone runs of hop_up and
hop_down with S forced, not from a test. S is measured once, in the band that calibration
picks, and bands further away may have a different step. In the co-simulation wrapper the
warm start writes CONTROL = 0x004D, so the hop is off in every transistor loop run.

The OpenROAD flow has not been run on this RTL. Before the band hop was added, an OpenSTA
check of the synthesised netlist against the kit's slow library (1.08 V, 125 C) at 100 MHz,
with an ideal clock, no wire load and no derate, gave a worst setup slack of 0.53 ns on
clock paths. The recovery check of the internal reset failed by 11.1 ns in the same
netlist, because one unbuffered synchroniser flop drives the reset pins of 540 flops (12.6
ns). The reset net must be buffered by the layout flow, and the two falling-edge flops have
only half a cycle of recovery after the release. Both checks were run outside the benches and are not
sign-off figures.
