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
detector decision of a small input settles up to 1.15 ns after the rising edge (0.01 ps of
input at slow process, 1.14 V and -40 C, detector datasheet). The captured decision has only
half a cycle to reach the flops, so the filter, the modulator and the lock detector form the
results for both decisions from rising-edge state, and the decision only selects between
them (see the failure note on the half-cycle path). The decision is captured in four flops
(pd_sampled for read-back, pd_filter, pd_level and pd_lock), so that each copy drives one
group of selects and none drives more than about 40 loads. The copies sample a level that
has settled for several ns and always agree. Each select is a lesca_select instance, which
carries keep_hierarchy, so synthesis keeps the multiplexer as the last gate before the
flops and cannot move the decision back into the adders. div_rst_n is driven from a
falling-edge flop, so the divider is released half a cycle before a rising edge and its
first feedback edge lands within one 1.6 GHz period of that edge.

The quantiser is registered. The decision selects the filter output into a level register
on the rising edge after its capture, and the modulator runs from that register over a whole
cycle into the fine flops. The fine code therefore changes on the second rising edge after
the reference edge whose decision it uses, one cycle later than in the first cut, and again
on the falling edge that follows, where the modulator's second half step applies. The loop
latency is two cycles plus the clock-to-output time of the fine flops. The band output is
delayed by the same two flops, so that a band and an integral loaded on the same edge reach
the bank together.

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
   lesca_dsm        Level register, delta-sigma modulator and thermometer code
   lesca_lock       Lock and loss-of-lock detector
   lesca_select     Decision select, kept whole in synthesis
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
(the third after rst_n rises), waits 50 cycles (0.5 us), raises dco_en and waits 30 cycles
(0.3 us). The divider is then released and the band search runs as a successive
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
units, which the band hop of section 3.6 needs. The last two decisions of the band search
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
gear 1 for 32 updates of pull-in and at least one averaging window of 32, and the tracking
gear after that. At each shift the integral is loaded with the mean of I + w e over a
window before the last update of the gear, clamped to 0 and 64 units, because the faster
gear leaves the integral off by several of its own steps and the tracking gain would need
hundreds of cycles to remove them (see the failure note on the gear-shift offset).

Gear 0 sums the 16 updates before its last one with w = (Kp + Ki)/2. Half the proportional
term is used because with the registered quantiser 16 updates do not span a whole number
of limit cycles, and the mean of y then carries the imbalance of the decisions at the full
Kp (see the failure note on the gear shift with the registered quantiser).

Gear 1 sums the 32 updates that follow its pull-in with w = Kp + Ki and hands over to
tracking only when the window holds 13 to 19 early decisions and its decisions change sign
at least twice. An unbalanced window means the phase is still pulling in, so another window
of 32 follows, up to three more. A window whose decisions change sign once holds the first
crossing after a long pull-in, where the counts can balance with the integral a unit or
more wound up. After the last window the mean is loaded whatever the balance when the
decisions have changed sign at least twice, since the phase then lies about the balance
point. When they have not, gear 1 has not pulled the phase in, and acquisition returns to
gear 0 with the integral as it stands and runs gears 0 and 1 once more. The return is taken
once an acquisition, also in the gears that follow a band hop, and never with the integral
at a rail, where the mean is loaded anyway so that the rail loss of tracking still acts
(see the failure note on the warm start from the release's first error). The residue left in
tracking is then a few hundredths of a unit, where a fixed shift after 32 updates left up
to 0.36 units (see the failure note on the late lock of the whole transistor loop). A gear
shorter than 17 updates has no window and keeps its integral at the shift.

The tracking gear enters at half of KP_GEAR1 and halves its gain every 32 updates until it
reaches KP_TRACK, so the entry lasts 160 updates at the reset values, and Ki follows as
Kp >> KI_SHIFT. Gear 1's limit cycle leaves the phase up to about 5 ps from the balance
point at the shift. A tracking Kp of 32 LSB alone moved it by about 0.1 ps a cycle, so
without the entry the decisions at some fine-code positions stayed one-sided for some 60
cycles and the integral then overshot. Lock rose as late as 321 cycles after the first feedback edge in the model and at
cycle 270 of the settling run at slow on the extracted core (section 7.1). The lock windows
run from the shift, through the entry.

The cycle counts of a cold start without a band move, with the first gear-1 window
balanced, are given below. Each band move adds one preset of 295 cycles (2.95 us), and each
further gear-1 window 33 cycles.

.. table:: Cold-start schedule at the reset values

   =====================  ===============================  ======
   Step                   Cycles                           us
   =====================  ===============================  ======
   Reset synchroniser     2                                0.02
   Bias and DCO waits     50 + 30                          0.80
   Band search            2 x (6 + 64) + 3 x (6 + 128)     5.42
   Fine preset            2 x (6 + 128) + 27 (divide)      2.95
   Band step              28 (divide)                      0.28
   Acquisition            4 + 128 + 32 + 33                1.97
   Lock window            64                               0.64
   Total                                                   12.08
   =====================  ===============================  ======

3.4 Warm start
--------------

A warm start (CONTROL bit 2) starts the loop from a band and an integral written to
WARM_BAND and WARM_INTEGRAL. It is a restart, so it may be written at any time, also while
a cold start runs. The sequence is listed below, with W the rising edge on which lesca_ctrl
takes the warm-start strobe (one edge after the CONTROL write).

.. table:: Warm-start sequence

   ===============================  ==========================================================
   Edge                             Action
   ===============================  ==========================================================
   W                                The integral is loaded from WARM_INTEGRAL, the stored band
                                    and preset take the warm values, the averaging sum, the
                                    modulator and the counters are cleared, and the bias wait
                                    starts. dco_en is low and the divider is held in reset.
   W + 2                            Band and fine code reach the outputs together. The fine
                                    code is the modulated warm integral from this edge on.
   W + max(bias wait, 2)            dco_en rises and the DCO wait starts
   W + max(bias wait, 2) + DCO      Acquisition starts in gear 1, and div_rst_n rises on the
   wait                             following falling edge
   ===============================  ==========================================================

The bias wait of a warm start is held to at least 2 cycles, the latency of the fine code,
so that the DCO always starts at the warm codes. bias_en stays high through a warm start
when it was already high, while dco_en falls for the bias wait, so a warm start written to a
running loop stops the tank for that wait. Such a warm start, or a restart, needs a bias
wait of about 100 cycles (1 us) or more, so that the one-shot of the DCO tail has re-armed
(lesca_dco_tail datasheet, section 1). With a shorter wait the tank restarts slowly and can
stop. Gear 1 runs from the first decision after the release, with its pull-in and averaging
windows as in section 3.3, and the tracking gear follows. After reset the sequencer starts
a cold start at once, so a transistor run that begins with rst_n low sees dco_en low until
the warm start's DCO wait, and its tank restarts.

The release on a falling edge leaves the first feedback edge anywhere within one STB0 period
(625 ps) of the reference edge. Gear 1 moves the phase about 2 ps a cycle, so it takes out a
first error of up to about 250 ps within its windows. From a larger one its integral winds
up during the pull-in, the phase runs on past the balance point, and acquisition returns to
gear 0 as section 3.3 describes. The results of the logic bench's warm_release cases on the
typ, slow and fast tables, with the DCO at 3.2 GHz at the warm codes, are given below. They
come from the 123 cases run one by one through the logic bench's runner on the model of
commit d796735 (Verilated logic, noise off, section 7.1), where all pass.

.. table:: Warm start against the first error of the release, lock rise after the first feedback edge

   ===============================  =========================  =================
   First error                      Path                       Lock rise, cycles
   ===============================  =========================  =================
   0 to 250 ps either side          Gear 1, tracking           129 to 356
   (to 281.25 ps at fast)
   281.25 to 625 ps either side     Gear 1, gear 0, gear 1,    421 to 454
   (from 312.5 ps at fast)          tracking
   ===============================  =========================  =================

Lock rises within 240 cycles, the limit of the transistor runs, from first errors up to
218.75 ps either side, and within 454 cycles (4.54 us) from any. The transistor runs place
their first error at 20 or 30 ps. The settling run from a 312.5 ps first error at typical
(``make settle-release`` at commit d796735, fitted behavioural oscillator and dividers,
transistor detector and reference buffer, the fit taken on the extracted core, the logic in
d_cosim) returned to gear 0 at cycle 177, entered tracking at cycle 370 and raised lock at
cycle 434, with a worst error of 1.50 ps over its last 60 of 540 cycles and 301 CPU s in
all. The model raises lock 421 cycles after the same first error, at cycle 433 of that run.
Its transient is in ``doc/img/lock_transient_release.png``.

3.5 Restart
-----------

Every restart clears the averaging sum of the filter, the residue and the dither of the
modulator, the frequency counter, the gear counter and the lock window. This holds for a
restart written to CONTROL, for a warm start, for a disable and for both kinds of
auto-restart. With auto-restart set, a loss of lock restarts the loop according to its
cause, as listed below. lol stays high from the loss until lock is declared again.

.. table:: Restart after a loss of lock

   ===============================  ========================================================
   Cause                            Restart
   ===============================  ========================================================
   Integral at 0 or 64              Band search, fine preset and acquisition from gear 0,
                                    without the bias and DCO waits
   Slip, walk, index away from the  Acquisition from gear 0 in the stored band, with the
   rise state, or lean              integral reloaded from the stored preset
   Third such loss with no lock     Band search, fine preset and acquisition from gear 0,
   between                          as for a rail
   ===============================  ========================================================

The stored preset is written by calibration, by a warm start and by a band hop. It also
follows the integral on every update in the tracking gear and while locked is high, except
on the update that raises the loss. A restart in the stored band therefore starts where the
loop last locked or tracked, never from zero or mid-scale. A drifting loop that keeps losing
lock gains ground on every pass, reaches a rail if the needed code lies outside the band,
and the next loss starts a band search (see the failure note on the drift relock). A loop
whose stored band is wrong, as after a warm start one or more bands off, may never reach a
rail, because the bang-bang gain with slips is small. The sequencer therefore counts the
restarts in the stored band that follow one another with no lock between them, and the
third repeats the band search. The count clears on lock, on a restart and on a warm start.

An integral at a rail in tracking means the band no longer reaches 3.2 GHz, so only a new
band search can recover. With the band hop of section 3.6 this happens at band 0 or 31,
with the hop turned off, or when the tank drifts faster than the tracking gear follows.

3.6 Band hop in tracking
------------------------

The DCO drifts by about -30 ppm/K. A standalone run of the schematic DCO at typical process
(band 16, 1.2 V) gave 3.1982 GHz at -40 C and 3.1822 GHz at 125 C, a fall of 16 MHz or
about 26 fine units over the temperature range, which is more than the preset margin. The
loop therefore moves the band by one step while it tracks, so that the fine integral stays
away from its rails.

A hop is taken in the tracking gear with locked high, when the integral reaches the hop
threshold T (6 units at reset) from either rail. At 64 - T or above, more capacitance is
needed, so the band moves up by one and the integral falls by S. At T or below, the band
moves down by one and the integral rises by S. The integral and the band are loaded on the
cycle after the decision and reach the bank together two edges later. The filter then runs gear 0 for
its 128 updates and gear 1 with its windows and returns to tracking. While these gears run, a
slip or the state test still raises a loss, but locked is otherwise held high and no new
lock window is run. The stored band follows the hop, so a later loss restarts in the new
band.

Recovery starts in gear 0 because S is known only to a few units. In the behavioural model,
with S forced to 20, 26, 36 and 39 units (true 29.8), the hop held lock with a worst phase
error of 338 ps. Recovery in gear 1 alone (CONTROL bit 7) lost lock through the state
test when S was 26 or 33 units (see the failure note on the hop recovery gear), so it is
kept only as an option.

A hop beyond band 0 or 31 is refused, and the integral then runs on to the rail, where the
rail rule of section 3.5 restarts the band search. A threshold of 0 turns the hop off, and
so does manual band. The threshold sits in CONTROL, so every CONTROL write must carry it. A
write of 0x004D, as in the warm start of the co-simulation wrapper, turns the hop off. The
hop count in STATE counts the hops taken, saturates at 15 and is cleared by a restart.

3.7 Loop filter and modulator
-----------------------------

The filter computes I += Ki e and y = I + Kp e with e = +1 when pd_early is high and -1
otherwise. I and y are 16-bit words with 7 integer and 9 fractional bits and both saturate
at 0 and 64. A higher y turns more units on and lowers the frequency. Ki is Kp shifted right
by the Ki shift field (5 at reset, so Ki = Kp/32 in gears 0 and 1), and a nonzero Kp keeps
Ki at one LSB at least. The tracking Kp is 12 LSB (0.023 unit), below 32, so Ki is that one
LSB. A bang-bang detector's gain is about sqrt(2/pi) over the time error that it sees, so the
tracking gains are set from the model's jitter transfer under a 1 ps and a 0.25 ps reference
modulation, above and near the detector's error in lock, to keep both bandwidths within 1 to
4 MHz at every corner (model bench datasheet, section 10). A Ki shift of 3 in every gear gave
the same tracking, but gear 1's larger Ki then overshot in the ten-cycle transistor run at
fast, which missed its fall rule, so the floor on Ki is used in its place. The active Kp, Ki
and their sum are held in flops, so a gear shift or a gain write takes effect one update
later. The reset gains are given below.

.. table:: Gains at reset, in LSB of 1/512 unit

   ========  ====  ===  ==============================
   Gear      Kp    Ki   Updates
   ========  ====  ===  ==============================
   0         2048  64   128
   1         512   16   32 + 33, up to 3 x 33 more,
                        then gears 0 and 1 once more
                        if the last window turned
                        fewer than twice
   Tracking  12    1    no limit
   ========  ====  ===  ==============================

The decision selects y into the level register. The modulator takes two first-order steps
a reference cycle from that level, each adding the fraction, the residue of the other step
and one LSB of dither. The dither comes from a 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1,
seed 0xACE1) that moves two steps a cycle, one bit for each step. Both steps are summed
before the rising edge. The first step's integer part, clamped to 0..64, drives the bank
from that edge, and the second step's carry is registered and applied to the held integer
part on the falling edge, so that each half cycle holds a code of its own. The 9-bit fraction
of the second step is kept as the residue. A level reaches the bank on the second rising
edge after the decision that chose it, and it holds both halves of that cycle. Any loop
model must carry that latency and both half steps. Outside acquisition and the waits of a
warm start the modulator is bypassed, and both halves take the integer part of the
calibration level or of the manual code. The CODE field of the read-back is the first
step's code.

A unit held for half a cycle moves the feedback edge by half a unit step. With a code held
for a whole cycle, a level at a whole unit leaves the feedback edge on a grid of one unit
step (1.95 ps at typ), and the loop's time error then jumped between two grid points for
several cycles (see the failure note on the modulator pattern at a whole fine unit). The
half steps halve that grid. A modulator clocked from a faster clock was not taken, because
the logic has no clock other than clk_ref.

Each fine output is the XOR of a rising-edge flop and a falling-edge flop, and each flop
stores its wanted bit XOR the other flop. Only one flop of a pair changes at an edge, so the
bank sees at most one transition a bit at each edge, with no glitch and no flop clocked on
both edges. The falling-edge flops decode only the held integer part and a registered carry,
so no adder lies on a half-cycle path of the modulator.

3.8 Lock detector
-----------------

In the tracking gear the detector runs 64-cycle windows, before lock and after it. Lock is
declared at the end of a window in which no loss was seen and the early and late counts
differ by 16 or less. A loss clears locked and raises lol, and lol stays high until lock
is declared again. Every loss resets the window. The causes are listed below.

.. table:: Causes of a loss of lock

   ==========  ==============================================================================
   Cause       Condition
   ==========  ==============================================================================
   Slip        The index changes by more than 1 in one cycle
   Walk        Two nonzero index changes in a row have the same sign
   State       The index is more than 2 from the rise state
   Rail        The integral is at 0 or 64
   Lean        Four windows in a row after lock have every decision of one sign
   ==========  ==============================================================================

In lock the synchroniser samples the divider state at its change into the rise state, so
the index is 7 or 8 and its nonzero changes alternate in sign. A single swallowed STB0
cycle moves the feedback by 625 ps, which is one state and inside both the slip and the
state tolerance. The walk test sees it as soon as the index reads a third value. If the
index is steady, because the state is sampled away from its change, only the decisions
show the error. They then keep one sign until the tracking gear has removed it, which
takes about 5000 cycles, and the lean test declares the loss after 256. The fastest drift
of the logic bench (case drift_cool) leans by 28 of 64 at most, counted from the sign of
the model's time error. The recovery from a band
hop in the behavioural loop gave at most two one-sided windows in a row, because the
integral still walks to the new band after the gears of section 3.6 have run.

A steady slip, for example with a target beyond the fine range and auto-restart off, walks
the index by one state every few tens of cycles and the decisions change sign once as the
feedback edge passes the reference edge. A window centred on that crossing is balanced, so
the balance and state tests alone can declare lock. The walk test raises a loss at every
state after the first, so no window completes. A loop locked on the falling feedback edge
samples an index near 0 and is rejected by the state test.

The walk memory, the window and the count of one-sided windows are cleared whenever the
tracking gear is left. While the gears of a band hop run, no window is run and the count
is cleared. The lean flag is registered, so the loss follows the fourth window by one
cycle and the half-cycle path from pd_lock ends at flops.

The results below come from the loop model with the schematic DCO tables and the noise
off, by ``signoff sim signoff/lesca.toml logic --corner typ``, which ran 43 cases in 2.0
CPU seconds of the model. The earlier column is the same cases on the model built from the
RTL before the walk and lean tests.

.. table:: Slip cases of the logic bench

   ==========================  ==================================  ==================================
   Case                        Earlier detector                    This detector
   ==========================  ==================================  ==================================
   slip_single_typ             Locked, 240.65 ps at the end        lol at cycle 606, locked again
   slip_single_slow            Locked, 298.81 ps at the end        lol at cycle 604, locked again
   slip_single_fast            Locked, 142.94 ps at the end        lol at cycle 604, locked again
   beyond_typ_low_6mhz         Locked at cycle 563                 Never locked, ends lost
   beyond_slow_low_5p5mhz      Locked at cycle 606                 Never locked, ends lost
   beyond_slow_high_0p5mhz     Locked at cycle 4432                Never locked, ends lost
   beyond_fast_high_3p5mhz     Locked at cycle 901, ends locked    Never locked, ends lost
   ==========================  ==================================  ==================================

4. Register map
===============

Registers are written on the rising edge of clk_ref when reg_we is high, and writes are
ignored until the internal reset releases. Reads are registered. A value that would stall
the sequencer or read back as something it does not do is clamped as it is written, and the
register then reads the clamped value. Every field is given below with its reset value and
clamp.

.. table:: Register fields

   ====  =============  =======  ===================================  ==========  ==================
   Addr  Register       Bits     Field                                Reset       Clamp on write
   ====  =============  =======  ===================================  ==========  ==================
   0x0   CONTROL        [0]      enable                               1
   0x0   CONTROL        [1]      restart, strobe, reads 0             0
   0x0   CONTROL        [2]      warm start, strobe, reads 0          0
   0x0   CONTROL        [3]      auto-restart                         1
   0x0   CONTROL        [4]      manual band                          0
   0x0   CONTROL        [5]      manual fine                          0
   0x0   CONTROL        [6]      dither enable                        1
   0x0   CONTROL        [7]      hop recovery in gear 1 alone         0
   0x0   CONTROL        [12:8]   hop threshold T, units (0 is off)    6           at most 10
   0x1   MANUAL         [4:0]    manual band                          16
   0x1   MANUAL         [14:8]   manual fine code                     32          at most 64
   0x2   WARM_BAND      [4:0]    warm band                            16
   0x2   WARM_BAND      [14:8]   band step S, units, read only        30
   0x3   WARM_INTEGRAL  [15:0]   warm integral, 7.9                   0x4000      at most 0x8000
   0x4   KP_GEAR0       [15:0]   Kp of gear 0, LSB                    2048
   0x5   KP_GEAR1       [15:0]   Kp of gear 1, LSB                    512
   0x6   KP_TRACK       [15:0]   Kp of the tracking gear, LSB         12
   0x7   GEAR_CYCLES    [7:0]    gear 0 updates                       128         0 is stored as 1
   0x7   GEAR_CYCLES    [15:8]   gear 1 updates                       32          0 is stored as 1
   0x8   WINDOWS        [7:0]    W for bits 2..0 and the preset       128         0 is stored as 1
   0x8   WINDOWS        [15:8]   W for bits 4..3                      64          0 is stored as 1
   0x9   WAITS          [7:0]    bias wait, cycles                    50          0 is stored as 1
   0x9   WAITS          [15:8]   DCO wait, cycles                     30          0 is stored as 1
   0xA   LOCK           [3:0]    rise state                           8
   0xA   LOCK           [6:4]    state tolerance                      2
   0xA   LOCK           [15:8]   early-late tolerance                 16
   0xB   LOCK_WINDOW    [7:0]    lock window, cycles                  64          0 is stored as 1
   0xB   LOCK_WINDOW    [11:8]   Ki shift                             5
   0xB   LOCK_WINDOW    [15:12]  preset margin m, window m..64 - m    10
   0xC   STATE          [3:0]    sequencer state, read only           0
   0xC   STATE          [5:4]    gear, read only                      0
   0xC   STATE          [11:8]   Johnson index, read only             0
   0xC   STATE          [15:12]  hop count, read only                 0
   0xD   BAND           [4:0]    band, read only                      16
   0xD   BAND           [6:5]    band moves, read only                0
   0xD   BAND           [14:8]   fine code, read only                 32
   0xE   INTEGRAL       [15:0]   integral, 7.9, read only             0x4000
   0xF   STATUS         [0]      locked                               0
   0xF   STATUS         [1]      lol                                  0
   0xF   STATUS         [2]      cal_fail                             0
   0xF   STATUS         [3]      bias_en                              0
   0xF   STATUS         [4]      dco_en                               0
   0xF   STATUS         [5]      div_rst_n                            0
   0xF   STATUS         [6]      pd_sampled                           0
   0xF   STATUS         [15:8]   loss count, saturating               0
   ====  =============  =======  ===================================  ==========  ==================

A window, a wait, a gear or a lock window of zero cycles would stall the frequency count or
end at once while reading back as zero, so zero is stored as one. The hop threshold is held
to 10 units, because with T above that a hop at the largest band step of 43 units (slow
corner) can land the integral inside the opposite hop zone, and the loop then hops back and
forth. The warm integral is held to 64 units, the top of the integral. CONTROL reads
{3'b0, T, bits 7..3, 2'b00, enable}, so every CONTROL write must carry T. A warm start also
holds its own bias wait to at least 2 cycles (section 3.4), while WAITS reads the written
value. A warm start or restart written to a running loop needs a bias wait of about 100
cycles or more (section 3.4). The register map has the addresses and bit positions of the
first cut, and no field was added.

The sequencer states read from STATE are 0 idle, 1 bias wait, 2 DCO wait, 3 band search,
4 fine preset, 5 divide, 6 acquisition, 7 failed and 8 band step divide.

5. Co-simulation wrapper
========================

``benches/cosim/lesca_loop_cosim.sv`` wraps lesca_ctrl for ngspice d_cosim, in benches only.
It carries every signal in one input and one output vector, because vlnggen orders ports by
its own rules. The wrapper only writes registers and forces no output. When din[32] is set,
it writes WAITS = 0x0202 (bias and DCO waits of 2 cycles), WARM_BAND, WARM_INTEGRAL and then
CONTROL = 0x004D on the first four rising edges after the internal reset of lesca_ctrl
releases, which are the third to sixth rising edges after rst_n rises. The wrapper takes the
internal reset from lesca_ctrl, so its writes follow the synchroniser. The warm start is
taken on the seventh rising edge, band and fine code change together on the ninth, dco_en
rises on the ninth, gear 1 is set on the eleventh, and div_rst_n rises on the falling edge
after it. The divider is therefore released 10.6 to 11.4 reference cycles after rst_n rises,
depending on the phase of the release (tests/logic/tb_warm.sv, case wrapper). Both waits are
short because the benches start bias and tank from a settled operating point with dco_en
low, so the tank of a transistor run starts from rest on the ninth edge with the tail's
one-shot armed. Waits of 2 serve only such a tank. A warm start written to a running loop
needs the longer bias wait of section 3.4. The gear and pd_sampled outputs are read
hierarchically.

A Verilated model starts with every flop at zero, and a reset that is low from time zero
gives it no edge. The synchroniser output then starts low as well, so every flop behind it
takes its reset value on the first rising edge of clk_ref, whatever the phase of rst_n.
Before that edge the outputs read zero (band 0, fine code 0, every enable low), which
differs from the chip only while the DCO is off.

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
model as a linear fall or rise of the DCO frequency, updated every reference cycle, and a
slip is forced by making the Johnson ring miss four divide-by-2 edges. The tests were run
with ``/usr/bin/python3 -m pytest -q tests/test_logic.py tests/test_reset.py`` (Icarus 13,
Verilator 5.046, ngspice 45). The tb_loop and cosim_smoke rows were run again on the RTL
with the gear-1 hand-over of section 3.3 (commit bf311d0), and the others on the RTL with
the registered quantiser. Every test of the table passed again, and the listed miss failed
again, in the whole CI run of commit a603a4e with the return to gear 0, whose figures the
cosim_smoke row gives. The results are given below.

.. table:: Test results

   ==========================  ================================================  ===========
   Test                        Checks                                            Result
   ==========================  ================================================  ===========
   tb_johnson                  Decode of all 16 states, change through wraps,    0 failed
                               slip flag
   tb_pi_dsm                   Thermometer for 0..70 two edges after the level   0 failed
                               and not one, modulator means 0.30, 10.25, 32.50,
                               42.00 and 63.90 within 0.005 over both half
                               steps, undithered 42.25, 42.50 and 42.75
                               repeating over 4, 2 and 4 half steps and not
                               whole cycles, fine code changing only at an
                               edge and once, PI known answer, both rails in
                               all three gears with no fine step above 2 units
   tb_lock                     Lock in 60..72 cycles, slip, state 3 away, rail,  0 failed
                               slip every 67 cycles never locks, falling-edge
                               lock rejected, 3:1 imbalance never locks, one-
                               state slip lost at once with a flickering index
                               and after 192..330 cycles with a steady one,
                               slip of 13 cycles a state never locks, 7:1 lean
                               and three one-sided windows hold lock, hop
                               gears not counted
   tb_warm wrapper             Six warm starts through the d_cosim wrapper at    0 failed
                               random release phases (seed 7), bands 0 to 30,
                               integrals 0.195 to 64 units: band and fine code
                               change on the same edge, fine code within the
                               floor and ceiling of the warm integral on every
                               edge to the release, gear 1 at the release,
                               dco_en 2 cycles ahead of it, release 10.6 to
                               11.4 cycles after rst_n
   tb_warm registers           Warm starts written over a running cold start     0 failed
                               with waits 50 and 30, 4 and 3, 1 and 1, same
                               checks, release 79, 6 and 2 edges after the
                               band change
   tb_loop cold                Band 16, lock at 12.24 us, mean 3.2000 GHz,       0 failed
                               phase error 2.1 ps
   tb_loop cold_early, _late   First feedback edge 620 ps early or late, lock    0 failed
                               at 12.24 and 12.88 us
   tb_loop carry               Target near the 15-16 carry, band 15, lock at     0 failed
                               12.88 us
   tb_loop fast_table          22 MHz band step, 0.55 MHz unit, lock at          0 failed
                               12.88 us
   tb_loop reach_band0         5 MHz inside band 0, preset kept below the        0 failed
                               margin, lock at 12.24 us, no cal_fail
   tb_loop fail_low, _far      10 and 40 MHz above band 0, cal_fail at band 0    0 failed
   tb_loop fail_high, _far     10 and 40 MHz below band 31, cal_fail at band 31  0 failed
   tb_loop warm                Warm start from 30 ps with waits of 2, gear 1     0 failed
                               from the release, tracking at update 64, lock
                               at cycle 192 (200 allowed), divider released on
                               falling edges only
   tb_loop warm_lock_110       The same warm start held to lock by cycle 110     listed miss
                                                                                 (xfail)
   tb_loop warm_off1           Band one step off, ends with lol = 1 and          0 failed
                               locked = 0 in band 15
   tb_loop warm_off3           Band three steps off, ends with lol = 1 and       0 failed
                               locked = 0
   tb_loop preset5             27 MHz step during the search leaves code 5 in    0 failed
                               band 16, preset moves to band 15 (code 35),
                               lock at 15.24 us, LOCK_WINDOW reads 0xA540
   tb_loop preset5_margin4     Same with m = 4 and the hop off, stays in band    0 failed
                               16 at code 5, lock at 12.24 us
   tb_loop drift_slow          10 MHz fall over 200 us after lock, lock held,    0 failed
                               code 30 to 15, no loss
   tb_loop drift               40 MHz fall over 200 us, faster than tracking     0 failed
                               can follow, 17 losses other than a rail, no
                               rail loss, locked in band 14 at 3.2000 GHz at
                               the end, cal_fail low throughout
   tb_loop drift_preset5       m = 4 and the hop off, preset code 5 in band 16,  0 failed
                               10 MHz fall over 200 us, 1 rail loss, band
                               search, relocked in band 14 at code 49
   tb_loop reset_phases        24 releases of rst_n at 1, 4999, 5001, 9999 ps    0 failed
                               and 20 random phases (seed 11), no unknown
                               output for 90 cycles, bias_en on edge 3, dco_en
                               on 53, band search on 83, then lock
   tb_loop hop_up, hop_down    Preset code 50 or 14 in band 16, S reads 29       0 failed
                               units, 16 MHz drift over 200 us, one hop,
                               locked held, no loss, worst phase error 27.5
                               and 25.9 ps
   tb_loop hop_gear1           As hop_up with recovery in gear 1 alone, locked   0 failed
                               held, worst phase error 6.5 ps
   tb_loop hop_clamp           Preset code 14 in band 1, 30 MHz fall over        0 failed
                               400 us, one hop to band 0, the next refused,
                               rail loss, band search, cal_fail at band 0
   tb_loop clamps              Zero counts read back as 1, WARM_INTEGRAL 0xFFFF  0 failed
                               reads 0x8000, T = 31 reads 10, a cold start with
                               every count at 1 leaves calibration after 65
                               cycles
   tb_loop slip_lock           Slip in lock with auto-restart, integral 30.012   0 failed
                               before and 30.008 after the restart, largest
                               integral step 0.125 units, locked again at
                               3.2000 GHz
   tb_loop slip_post_hop       Slip at update 121 of the gear 0 after a hop to   0 failed
                               band 17, largest integral step 0.250 units,
                               nothing beyond 64 units, locked again
   tb_loop rail_high, _low     Warm start 2 units short of each rail with        0 failed
                               auto-restart off, integral at the rail, fine
                               step at most 1 unit there, lol raised, no
                               restart
   cosim_smoke                 Fine count 32 from the first edge, 40 from the    pass
                               band change, 41.4 after 300 ns early, 39.2 after
                               late, release 160.34 ns, 25 ns after dco_en,
                               gear 0 again 1650 ns after gear 1 (four one-
                               sided windows), tracking 2920 ns after that
   reset bench                 unknown_outputs = 0 (section 8)                   pass
   logic power known answer    1024 inverters, 0.0537 mW against 0.0524 to       pass
                               0.0568 mW by hand
   ==========================  ================================================  ===========

The tb_loop rows warm_off1 and warm_off3 were run before the sequencer repeated the band
search after three restarts in the stored band (section 3.5). Their check now passes a lock
at 3.2 GHz as well as lol, and warm_off3 fails a lock in the stored band, so their results
in the table cannot be made again on the present RTL.

The cases slip_post_hop and clamps fail on the RTL before the restart and clamp changes
(largest integral step 22.3 units, and a search that stalls with a zero window). tb_warm
fails on the RTL and wrapper before the warm-start change (fine code 32 on the first edges
of a warm start, band at the warm value from the first edge after reset).

The warm-start lock at cycle 192 misses the 110 cycles of the transistor-run plan. Gear 1
alone now lasts 64 updates, so lock cannot rise before cycle 128, and the first lock window
after the shift fails its early-late balance while the tracking gear walks off the phase
that gear 1's limit cycle leaves (see the failure note on the late lock of the whole
transistor loop).

The settling run of the loop bench was run once on this RTL and wrapper with
``signoff sim signoff/lesca.toml loop --corner typ`` (fitted behavioural DCO and dividers,
transistor detector and reference buffer, schematic). Its cycle record gives band 14 and
fine code 43 from cycle 10, gear 1 from cycle 12, tracking from cycle 45 and lock from cycle
109 to the end of the 200 cycles, with a worst error of 2.34 ps over the last 60. The same
bench then stopped in its transistor run, which showed 9 feedback cycles where it needs 10,
because that run still ends at the time set for the release of the first cut. The loop
bench has since become the second mode of the model bench (``benches/model.py loop``), and
its present results are given in the loop bench section.

7. Logic bench
==============

The logic bench runs the loop model with the Verilated lesca_ctrl over the case files of
``tests/cases/logic`` with the noise off, and judges each case on its end state and on the
checks that the case names. The checks added for the gear hand-over and the branch record
are given below, and the others are those of the model datasheet.

.. table:: Case checks added to the logic bench

   ================  ======================================================================
   Key               Meaning
   ================  ======================================================================
   warm_offset_hz F  The warm integral is the code at which the warm band runs F above
                     3.2 GHz
   rise_by N         locked first rises within N cycles of the first feedback edge
   lol_by N          lol first rises at cycle N or earlier
   relock_by N       locked rises again within N cycles of the first rise of lol
   tone_db L         The largest tone of the phase error over the last 2048 cycles holds a
                     share of the error power about its mean of at most L dB
   search_step_hz F  The DCO runs F higher while the host reads the band search state
   extra_at N        The divider counts one extra STB0 edge at cycle N, the opposite of
                     slip_at
   listed_miss       The case runs and prints its result, and a failure is counted in
                     listed_misses and not in failures (section 7.2)
   ================  ======================================================================

Every case also fails when the integral reads above 64 units. The integral is read
through the register port every other cycle, so a value held for one cycle is seen only
when it falls on a read.

The table typ_skew is the typical table with the divider state sampled 300 ps ahead of the
detector's balance point, as a skew between the state bus and the feedback into the
detector would place it, so that the index reads a steady 7 in lock. The table
typ_reversed is the typical table with the fine bank reversed, so that the frequency rises
with the fine code and the preset counts do not fall from the low to the high level.

7.1 Gear hand-over
------------------

The whole transistor loop runs at most 300 cycles and must hold lock through its last 60,
so the warm-start cases of the gear hand-over and the tracking entry must raise lock within
240 cycles of the first feedback edge. Their results on the RTL before the hand-over
(commit 1d77717), on the RTL of commit 8572fed with the tracking entry taken out by the
branch patch gear_no_entry, and on that commit are given below. All ran the logic bench's
model.

.. table:: Lock rise after the first feedback edge, cycles

   ===============================  =====================  ===============  ==========  =======
   Case                             DCO at warm codes,     Commit 1d77717   No entry    8572fed
                                    first error
   ===============================  =====================  ===============  ==========  =======
   warm_offset_up_0p5mhz            +0.5 MHz, 30 ps        288              193         129
   warm_offset_down_0p5mhz          -0.5 MHz, 30 ps        352              193         129
   warm_offset_down_0p5mhz_aligned  -0.5 MHz, 0 ps         352              226         162
   warm_offset_up_1mhz              +1 MHz, 30 ps          not locked       162         162
   warm_offset_down_1mhz            -1 MHz, 30 ps          416              226         162
   warm_position_typ_19p32          code 19.32, 20 ps      not run          257         129
   warm_position_fast_25p52         code 25.52, 20 ps      not run          321         129
   ===============================  =====================  ===============  ==========  =======

``make warm-positions`` runs 432 warm starts a record: on the typical, slow and fast tables,
the balance point at 16 fractions of the unit below the best band's 3.2 GHz code, first
errors of 20, 30 and 40 ps and the DCO 0, +0.1 and -0.1 MHz off at the warm codes. Its
results are given below.

.. table:: Warm starts over fine-code positions, lock rise after the first feedback edge

   ===========  =========================================  =========================
   Table        No entry (commit 8572fed, gear_no_entry)   Commit 8572fed
   ===========  =========================================  =========================
   typ          worst 257, 1 of 144 over 240               worst 162, none over 240
   slow         worst 226, none over 240                   worst 162, none over 240
   fast         worst 321, 4 of 144 over 240               worst 162, none over 240
   ===========  =========================================  =========================

With the entry the eight cold_phase cases lock at 12.23 to 12.24 us, against 12.23 to 12.88
us without it, and preset_up_slow at 15.23 us against 15.87 us.

The hand-over moves the lock times of the cold starts little. The eight cold_phase cases
lock at 12.23 to 13.51 us against 11.90 to 13.82 us before, every other cold case without
a band move at 12.23 to 12.87 us, and preset_up_slow, which moves the band once, at 15.87
us. A warm start in the wrong band locks later, because each attempt in the stored band
spends up to 164 updates in gear 1 before its loss, and the warm_band cases locked at 16.89
to 21.07 us against 14.91 to 16.86 us before. Since the return to gear 0 of section 3.3 each
attempt in a wrong band also returns once and runs gear 1 again before its loss, about 460
updates in all, and the warm_band cases lock at 14.76 to 28.20 us, against 16.89 to 20.66 us
on commit 5367270. These cases have no lock-time limit, and the specification's 20 us
applies to the cold start.

The warm_release cases, written by ``tools/warm_release_cases.py``, are warm starts at the
calibrated codes of the typ, slow and fast tables with the first error stepped across one
STB0 period, from -625 to +625 ps in steps of 31.25 ps, 123 cases of 3000 cycles that must
lock and keep their lock. Their results are in section 3.4. 45 of them fail on the logic of
commit 5367270, before the return to gear 0 and the turns test (see the failure note on the
warm start from the release's first error), and they add about 1.2 CPU s to the bench.

``make warm-releases`` widens them into a record of 6060 warm starts: on the typical, slow
and fast tables, the balance point at four fractions of the unit below the best band's
3.2 GHz code, the DCO 0, 0.5 and 1 MHz either side of 3.2 GHz at the warm codes, and first
errors from -625 to +625 ps in 12.5 ps steps, 3000 cycles each, judged as the cases are.
Its results are given below.

.. table:: Warm starts over the first error of the release, commit d796735

   ===========  ==================  ===================================================
   Table        Failed              Worst lock rise after the first feedback edge
   ===========  ==================  ===================================================
   typ          0 of 2020           454 cycles (-412.5 ps, -1 MHz, code 19.3851)
   slow         0 of 2020           454 cycles (-562.5 ps, -1 MHz, code 43.2873)
   fast         0 of 2020           454 cycles (-375 ps, 0 MHz, code 26.1415)
   ===========  ==================  ===================================================

The record ran on one core in 5.8 CPU minutes.

7.2 Branch record
-----------------

Each file of ``tests/cases/logic_branches`` is a deliberate test bug that removes one
branch of lesca_ctrl. ``make logic-branches`` runs ``benches/logic.py --branches``, which
applies each to a copy of rtl, model and mk, builds the model in the copy, runs every logic
bench case and every tb_loop case of section 6 on it, and lists the cases that fail. The
listed misses are not run there, because they fail on the design as well and would be
listed under every patch. It exits with an error when some patch fails no case. This record
is made outside CI and is not a fault of the sign-off configuration. It was made at commit
8166be6 on the gains of section 3.7, where the bench passes 73 of its 78 cases and lists
the other five as misses, and tb_loop passes all 28. The patch list ran as two halves side
by side with BRANCH_PATCHES, one process each on two cores of an AMD EPYC, and took 57.6
CPU minutes.

The cases that fail for each patch are listed below. A list longer than six is given as a
count of the 73 bench cases that the record runs or of the 28 tb_loop cases.

.. table:: Cases that fail with one branch removed, commit 8166be6

   =========================  ==================================  ====================================  ========================
   Patch                      Branch removed                      Logic bench cases that fail           tb_loop cases that fail
   =========================  ==================================  ====================================  ========================
   dsm_no_dither              Modulator dither                    dither_half_code, lean_drift_late     none
   gear_no_balance            Gear-1 hand-over on a balanced      warm_offset_down_1mhz,                none
                              window                              warm_offset_down_1p75mhz,
                                                                  warm_offset_up_1mhz,
                                                                  warm_offset_up_1p75mhz
   gear_no_balance_ceiling    Ceiling of 19 early decisions in a  warm_offset_up_1mhz,                  none
                              balanced gear-1 window              warm_offset_up_1p75mhz
   gear_no_balance_floor      Floor of 13 early decisions in a    warm_offset_down_1mhz,                none
                              balanced gear-1 window              warm_offset_down_1p75mhz
   gear_no_entry              Tracking entry                      8 of 73                               warm
   gear_no_long_mean          Divisor of 32 of the gear-1 mean    56 of 73                              19 of 28
   gear_no_long_weight        Full decision weight of the gear-1  shift_mean_gear0, shift_mean_gear1,   none
                              window                              warm_offset_up_1p75mhz
   gear_no_mean               Mean loaded at both gear shifts     shift_mean_gear0, shift_mean_gear1,   none
                                                                  warm_offset_down_1p75mhz,
                                                                  warm_offset_up_1p75mhz
   gear_no_mean_clamp_high    Clamp of the window mean at 64      beyond_fast_high_3p5mhz,              rail_high
                                                                  beyond_slow_high_0p5mhz, rail_64
   gear_no_mean_clamp_low     Clamp of the window mean at 0       beyond_slow_low_5p5mhz,               rail_low
                                                                  beyond_typ_low_6mhz, rail_0
   gear_no_mean_gear0         Mean loaded at the shift from gear  preset_down_step, shift_mean_gear0    none
                              0 to gear 1
   gear_no_mean_gear1         Mean loaded at the shift from gear  shift_mean_gear0, shift_mean_gear1,   none
                              1 to tracking                       warm_offset_down_1p75mhz,
                                                                  warm_offset_up_1p75mhz
   gear_no_shift_0_1          Shift from gear 0 to gear 1         45 of 73                              18 of 28
   gear_no_shift_1_2          Shift from gear 1 to tracking       68 of 73                              23 of 28
   gear_no_short_hand_over    Hand-over of a gear 1 too short     rail_0_unaveraged_near,               none
                              for a window                        rail_64_unaveraged_near
   gear_no_window             Window sum before a shift           56 of 73                              20 of 28
   gear_no_window_limit       Hand-over after the last extra      rail_0, rail_64, shift_mean_gear0,    rail_low
                              window                              shift_mean_gear1,
                                                                  warm_offset_down_1p75mhz,
                                                                  warm_offset_up_1p75mhz
   hop_no_down                Band hop down in tracking           drift_heat_hop                        hop_down, hop_clamp
   hop_no_refuse_band0        Refusal of a hop down from band 0   hop_refused_band0                     hop_clamp
   hop_no_refuse_band31       Refusal of a hop up from band 31    hop_refused_band31                    none
   hop_no_up                  Band hop up in tracking             drift_cool                            hop_up, hop_gear1,
                                                                                                        slip_post_hop
   lock_no_balance            Balance test of the window that     beyond_slow_high_0p5mhz,              none
                              raises locked                       lean_drift_early_40ppm,
                                                                  lean_drift_late
   lock_no_balance_early      Bound on early decisions of that    beyond_slow_high_0p5mhz,              none
                              window                              lean_drift_early_40ppm
   lock_no_balance_late       Bound on late decisions of that     beyond_slow_high_0p5mhz,              none
                              window                              lean_drift_late
   lock_no_hold               Lock held through the gears of a    none                                  none
                              hop
   lock_no_hop_checks         Fault checks in the gears after a   drift_cool, drift_heat_hop            hop_up, hop_down,
                              hop                                                                       hop_gear1, hop_clamp,
                                                                                                        slip_post_hop
   lock_no_lean               Four one-sided windows, both        lean_drift_early_40ppm,               none
                              directions                          lean_drift_late, slip_steady_lean
   lock_no_lean_early         Four windows of early decisions     lean_drift_early_40ppm                none
   lock_no_lean_late          Four windows of late decisions      lean_drift_late, slip_steady_lean     none
   lock_no_rail               Rail cause of a loss                rail_0, rail_0_unaveraged_near,       none
                                                                  rail_64, rail_64_unaveraged_near
   lock_no_slip               Slip cause of a loss                slip_double_steady,                   none
                                                                  slip_double_steady_up
   lock_no_slip_down          Slip on an index step down          slip_double_steady                    none
   lock_no_slip_up            Slip on an index step up            slip_double_steady_up                 none
   lock_no_state              Index away from the rise state      lock_off_rise_state,                  none
                                                                  lock_off_rise_state_low
   lock_no_state_above        Index above the rise state          lock_off_rise_state_low               none
   lock_no_state_below        Index below the rise state          lock_off_rise_state                   none
   lock_no_walk               Walk cause of a loss                beyond_fast_high_3p5mhz,              drift
                                                                  beyond_slow_high_0p5mhz,
                                                                  beyond_slow_low_5p5mhz,
                                                                  beyond_typ_low_6mhz
   lock_no_walk_down          Walk of two falling changes         beyond_slow_low_5p5mhz,               none
                                                                  beyond_typ_low_6mhz
   lock_no_walk_up            Walk of two rising changes          beyond_fast_high_3p5mhz,              none
                                                                  beyond_slow_high_0p5mhz
   pi_no_clamp_high           Clamp of the filter sums at 64      beyond_fast_high_3p5mhz,              rail_high
                                                                  beyond_slow_high_0p5mhz, rail_64,
                                                                  rail_64_unaveraged_near
   pi_no_clamp_low            Clamp of the filter sums at 0       hop_refused_band0, rail_0,            drift_preset5,
                                                                  rail_0_unaveraged_near                hop_clamp, rail_low
   pi_no_ki_floor             Floor of one LSB on Ki              8 of 73                               drift_slow, hop_up,
                                                                                                        hop_down, hop_gear1,
                                                                                                        hop_clamp
   pi_no_rail_high            at_rail at 64                       rail_64, rail_64_unaveraged_near,     none
                                                                  rail_drift_search
   pi_no_rail_low             at_rail at 0                        rail_0, rail_0_unaveraged_near        drift_preset5, hop_clamp
   preset_no_band_down        Band move down after the preset     preset_down_step                      preset5
   preset_no_band_up          Band move up after the preset       preset_up_slow                        none
   preset_no_fail_band0       Calibration failure above band 0    cal_top_10mhz, cal_top_40mhz          fail_low, fail_low_far,
                                                                                                        hop_clamp
   preset_no_fail_band31      Calibration failure below band 31   cal_bottom_10mhz, cal_bottom_40mhz    fail_high, fail_high_far
   preset_no_follow           Stored preset following the         slip_after_drift,                     none
                              integral                            slip_after_fast_drift
   preset_no_refuse_band0     Refusal of a preset move down from  cal_top_10mhz, cal_top_40mhz,         reach_band0, fail_low,
                              band 0                              cal_top_inside_5mhz,                  fail_low_far, hop_clamp
                                                                  hop_refused_band0
   preset_no_refuse_band31    Refusal of a preset move up from    cal_bottom_10mhz, cal_bottom_40mhz,   fail_high, fail_high_far
                              band 31                             hop_refused_band31
   preset_no_spread_fail      Calibration failure on preset       cal_fine_reversed                     none
                              counts that do not fall
   restart_no_rail_search     Band search after a rail loss       rail_drift_search                     drift_preset5
   restart_no_reload          Restart in the stored band after a  19 of 73                              drift, slip_lock,
                              loss                                                                      slip_post_hop
   restart_no_retry_search    Band search after the third loss    7 of 73                               none
                              in the stored band
   seq_no_warm_acquire        Gear-1 acquisition after the waits  30 of 73                              warm, rail_high,
                              of a warm start                                                           rail_low
   seq_no_warm_start          Warm start in the sequencer         30 of 73                              warm, rail_high,
                                                                                                        rail_low
   =========================  ==================================  ====================================  ========================

One patch, lock_no_hold, fails no case and stays listed as a miss (see below). Every
other patch fails at least one case that passes on the design, including each patch that
the listed misses were written to catch.

Five cases were chosen on a Ki shift of 3 in every gear, which gave Ki 256 LSB in gear 0 and
64 LSB in gear 1. With the gains of section 3.7 (Ki 64 and 16 LSB) they fail, and they stay
in the bench as listed misses. The bench runs them and prints their result, and counts them
in listed_misses and not in failures. Each has a case of its own on the present gains that
fails with the same patches at least. The listed misses are given below.

.. table:: Listed misses of the logic bench

   =======================  ===========================================  ==========================
   Listed miss              Result on the gains of section 3.7           Case on the present gains
   =======================  ===========================================  ==========================
   lean_drift_early         Lock never rises, so lol never rises         lean_drift_early_40ppm
                            (expected by cycle 600)
   rail_0_unaveraged        First rise of lol at cycle 307 (limit 42)    rail_0_unaveraged_near
   rail_64_unaveraged       First rise of lol at cycle 289 (limit 42)    rail_64_unaveraged_near
   warm_offset_down_2p5mhz  Lock rises 421 cycles after the first        warm_offset_down_1p75mhz
                            feedback edge (limit 240)
   warm_offset_up_2p5mhz    Lock rises 421 cycles after the first        warm_offset_up_1p75mhz
                            feedback edge (limit 240)
   =======================  ===========================================  ==========================

The two warm_offset cases 2.5 MHz off return to gear 0 since the change of section 3.3, and
their rows give their results on commit d796735.

The cases added for this record are given below. Together they add about 0.8 CPU s to the
logic bench, against about 15 s for the whole bench.

.. table:: Logic bench cases added for the branch record

   =========================  ======  ===================================================
   Case                       Cycles  Branch that it needs
   =========================  ======  ===================================================
   dither_half_code           3000    Modulator dither
   lean_drift_early_40ppm     1000    Four windows of early decisions
   lean_drift_late            1000    Four windows of late decisions
   rail_64_unaveraged_near    1000    Clamp of the filter sums and at_rail at 64
   rail_0_unaveraged_near     1000    Clamp of the filter sums and at_rail at 0
   cal_fine_reversed          1200    Calibration failure on preset counts that do not
                                      fall
   preset_down_step           4000    Band move down after the preset
   shift_mean_gear0           1500    Mean loaded at the shift from gear 0 to gear 1
   shift_mean_gear1           400     Mean loaded at the shift from gear 1 to tracking
   warm_offset_up_1p75mhz     1000    Ceiling of early decisions in a gear-1 window
   warm_offset_down_1p75mhz   1000    Floor of early decisions in a gear-1 window
   slip_double_steady_up      3000    Slip on an index step up
   lock_off_rise_state_low    3000    Index above the rise state
   hop_refused_band31         3000    Refusal of a hop up from band 31
   hop_refused_band0          3000    Refusal of a hop down from band 0
   slip_after_fast_drift      11000   Stored preset following the integral
   =========================  ======  ===================================================

Without the dither the noiseless loop with its balance point on a half code settles into a
limit cycle of 12 cycles, whose fundamental holds a share of the error power 2.5 dB below
the whole, against 8.1 dB below with the dither. dither_half_code holds it to -5 dB with
tone_db.

The one-sided windows need a drift that the tracking Ki of one LSB a cycle cannot follow, so
that every decision has one sign once the entry ends. lean_drift_late drifts at -50 ppm/us
and lean_drift_early_40ppm at +40 ppm/us. Both raise lock at cycle 153, and the windows raise
the loss at cycle 474, before the walk test. At +50 ppm/us gear 1 no longer pulls in with
its Ki of 16 LSB and lock never rises, which is why lean_drift_early fails. The early case
passes at every drift tried from 35 to 48 ppm/us.

The clamped gear-1 mean puts the integral exactly on 0 or 64 at the hand-over of rail_0 and
rail_64, so their rail loss does not depend on the clamp of the filter sums.
rail_0_unaveraged_near and rail_64_unaveraged_near cut gear 1 to 16 updates, so that it has
no window and the integral reaches the rail through the filter sums, and hold the rail loss
to the first tracking update at cycle 42. Gear 1 moves the integral by about 0.4 units in
its 16 updates at Ki 16 LSB, so the warm integral is placed 0.2 units from the rail. The
cases pass with it 0.1 to 0.4 units from the rail. Without the clamp at 64 the integral
passes 64 and never equals it, and without the clamp at 0 it wraps. The clamps of the window
mean are corrected by the clamp of the next update. The integral range rule of section 7
sees every one of these clamps, and finds 65.1 units in rail_64 and 126.9 units in rail_0
without the clamps of the mean.

With a gear-1 Ki of 16 LSB a warm start 2.5 MHz off is not pulled in by the end of gear 1,
so the balance cases are placed 1.75 MHz off. There lock rises 228 cycles after the first
feedback edge in both directions, inside the limit of 240, and both cases also pass with
first errors of 0 and 30 ps. At 1.65 MHz below and at 1.85 MHz above lock rises 259 and 292
cycles after the edge, so the operating point is narrow. On these gains the 1 MHz warm
starts also fail without the balance test and its ceiling or floor, and shift_mean_gear0 no
longer fails without the balance test or its floor.

A band search leaves the target at code 30 or above in the band it picks, so the band move
down after the preset needs the DCO to move between the search and the preset.
preset_down_step raises the DCO by 27 MHz while the host reads the search state, as the
tb_loop case preset5 does, and adds a drift of -30 ppm/us that a preset left at code 5
does not survive.

The shift_mean cases write a Ki shift of 8 and 7, which makes the tracking Ki zero, so that
tracking keeps the integral that the shift loads. Each holds one operating point. At a Ki
shift of 8 the cold start locks at some start phases only, and at start phase 0.3 it locks
without the gear-0 mean and not with it. A zero tracking Ki cannot hold lock for long, so
shift_mean_gear1 ends at cycle 400. Likewise gear 0 pulls in the 15 units by which
slip_after_drift moves the integral, so that case no longer needs the stored preset to
follow the integral, and slip_after_fast_drift cuts kp_gear0 to 512.

Without the floor on Ki (pi_no_ki_floor) the tracking Kp of 12 LSB at a Ki shift of 5 gives
a tracking Ki of zero, so tracking has no integral path. Every bench case with a drift then
fails except the lean cases, which lose lock on the design as well: drift_cool, drift_heat,
drift_heat_hop, preset_down_step, rail_drift_search, slip_after_drift, slip_after_fast_drift
and slip_post_hop.

No case sees lock_no_hold. Without the hold the lock windows run in the gears that follow a
band hop, and the recovery in the drift cases gives no run of four one-sided windows, so no
loss follows. A case would need a band step that is several units off. The upward slip
needs the extra STB0 edge of the model (extra_at), since a swallowed edge steps the index
down only.

Some branches of lesca_ctrl have no patch in this record: the register clamps, which the
tb_loop case clamps checks, the manual band and fine modes, the flush of a restart, the
recovery in gear 1 after a hop (tb_loop hop_gear1), the limit of two band moves after the
preset, the clamp of the band step and the saturation of the hop count. The bias wait of
at least two cycles of a warm start cannot be seen in the model, whose host always writes
a bias wait of 2. The clamp of the integral at a load cannot change the design, since the
warm integral register and the stored preset are clamped to 64 already. The fault
band_search_reversed, which fails every case that runs a band search, was not run again
for this record.

7.3 Branches of the gear-1 turns test
-------------------------------------

The turns test and the return to gear 0 of section 3.3 changed the lines that seven patches
of section 7.2 edit, and those patches were written again on the new lines with the same
branch removed. Six patches were added for the new branches. Each was run with
``make logic-branches`` on the RTL of commit d796735 (gear_no_fall_back as written again at
commit 5c7bd9f, with the same RTL), over the 203 bench cases less the five listed misses and
the 28 tb_loop cases. The cases that fail are given below, with the warm_release cases given
as a count of 123.

.. table:: Cases that fail with one branch removed, commit d796735

   =========================  ==================================  ====================================  ========================
   Patch                      Branch removed                      Logic bench cases that fail           tb_loop cases that fail
   =========================  ==================================  ====================================  ========================
   gear_no_turns              Two turns in the window that hands  4 warm_release                        none
                              over
   pi_turns_one               A window with one turn taken as     4 warm_release                        none
                              turned
   pi_no_turn_count           Count of the turns                  45 warm_release                       none
   gear_no_fall_back          Return to gear 0                    59 warm_release                       none
   gear_fall_back_at_rail     No return with the integral at a    rail_0, rail_64                       none
                              rail
   gear_fall_back_repeated    One return an acquisition           warm_band_down_1, _2 and _3,          warm_off3
                                                                  warm_band_up_2 and _3
   gear_no_balance            Gear-1 hand-over on a balanced      warm_offset_down_1mhz, _1p25mhz and   none
                              window                              _1p75mhz, warm_offset_up_1mhz,
                                                                  _1p25mhz and _1p75mhz,
                                                                  28 warm_release
   gear_no_balance_ceiling    Ceiling of 19 early decisions in a  warm_offset_up_1p25mhz                none
                              balanced gear-1 window
   gear_no_balance_floor      Floor of 13 early decisions in a    warm_offset_down_1p25mhz              none
                              balanced gear-1 window
   gear_no_mean               Mean loaded at both gear shifts     shift_mean_gear0, shift_mean_gear1,   none
                                                                  warm_offset_down_1p75mhz,
                                                                  warm_offset_up_1p75mhz
   gear_no_short_hand_over    Hand-over of a gear 1 too short     rail_0_unaveraged_near,               none
                              for a window                        rail_64_unaveraged_near
   gear_no_window             Window sum before a shift           58 of 75 others, 123 warm_release     20 of 28
   gear_no_window_limit       Hand-over after the last extra      17 of 75 others                       warm_off1, warm_off3,
                              window                                                                    rail_high, rail_low
   =========================  ==================================  ====================================  ========================

With the turns test, gear_no_balance_ceiling and gear_no_balance_floor no longer fail the
1.75 MHz cases, because a window with too many decisions of one sign there also turns fewer
than twice. The cases warm_offset_up_1p25mhz (20 ps first error) and
warm_offset_down_1p25mhz (30 ps) were found by running warm starts 0.25 to 2 MHz either side
at first errors of -20 to 40 ps on the design and on each patch. They raise lock 228 and
195 cycles after the first feedback edge on the design and on commit 5367270, and 290 under
their patch, against a limit of 240.

The gears that follow a band hop take the return as acquisition does. A patch that kept
them out of it failed no case of the bench or of tb_loop, so the design has no such
exception.

8. Reset test
=============

The reset bench (``benches/reset.py``, bench reset, row reset_test) runs three netlists of
lesca_ctrl in Icarus: the RTL, a netlist mapped by Yosys onto the kit's typical library, and
the routed netlist that ``make flow`` leaves, with its clock tree, reset buffers and hold
delays (section 10). The two gate netlists use the kit's cell models. Icarus cannot read
the edge-sensitive paths of the models' specify blocks, so the bench removes the specify
blocks and ties the delayed inputs of the timing checks to the inputs, in a copy in its run
folder. Each netlist runs three seeds (11, 23 and 47) of 20 resets. Every reset starts at a
random time, holds for a random time, and releases at a random phase of clk_ref, while
pd_early, div_state and the register port take random values every half cycle, with a
write one cycle in eight. Every output bit is checked 1 ps after both edges of clk_ref for
40 cycles after each release. unknown_outputs counts the output bits that were X or Z at any
checked edge, summed over the three netlists, and the bench fails when the routed netlist
is missing, a compile or a run fails or a log is incomplete. The result is given below.

.. table:: Reset test, ``signoff sim signoff/lesca.toml reset --corner typ`` on the working tree of commit 7c65499 with the flow's routed netlist

   ====================  ================  ================
   Figure                Value             CPU
   ====================  ================  ================
   unknown_outputs       0                 14.3 s
   Edges checked         14400             (three netlists)
   ====================  ================  ================

The netlists are simulated without delays, so the test covers reset values and the
synchroniser, not the recovery timing, which the flow bench times (section 10.2).

9. Timing record
================

``make logic-timing`` (``tools/logic_timing.sh``) reads rtl/ with read_slang keeping the
hierarchy, so that the lesca_select instances stay whole, synthesises it with Yosys onto the
kit's slow library (1.08 V, 125 C) with abc driven by the 10 ns period, and times the one
netlist in OpenSTA with the slow and the fast (1.32 V, -40 C) libraries. The clock is ideal
with a 10 ns period, set_timing_derate is 0.95 early and 1.05 late, pd_early arrives 0.26
ns after the rising edge, and the other inputs at the edge. Rising- and falling-edge
captures are timed as they are. There is no placement, wire load or clock tree. The worst
slack of each check is given below. It was made on the RTL before the retry count of
section 3.5 and the walk and lean tests of section 3.8, and so were the cell count and the
logic power below.

.. table:: Worst slack, ``make logic-timing``

   ===========  ==========  ==========  ==========================================
   Check        Slow (ns)   Fast (ns)   Worst path at slow
   ===========  ==========  ==========  ==========================================
   Setup        +1.631      +3.567      Integral through the averaging adder
   Hold         +0.047      +0.021      div_state into its synchroniser
   Recovery     -13.833     -3.515      Internal reset, one flop to 611 reset pins
   Removal      +0.162      +0.063      rst_n into the reset synchroniser
   ===========  ==========  ==========  ==========================================

The netlist holds 4354 cells. Before the kept selects the half-cycle path from pd_filter
into the averaging sum set the worst setup slack (-0.947 ns at slow), because synthesis had
moved the decision ahead of the adder. The recovery check fails because the internal reset
is one unbuffered flop driving the reset pins of every flop (14.3 ns of transition), and the
falling-edge flops have half a cycle of recovery after the release. The layout flow buffers
the reset net (section 10), and this record is not a sign-off figure.

The logic power from ``tools/logic_power.sh`` (typical library, activity 0.1 of the clock,
no wire load, the same kept selects) is 3.99 mW for 4354 cells with 611 flops and 67,196 um2
of cell area. That is just inside the 4.0 mW share of the power budget and 0.20 mW above the
3.79 mW of the first cut. The level register adds 17 flops, the band delay 10 and the replicated decision 3.

10. Layout flow
===============

10.1 Flow
---------

``make flow`` (``flow/run.sh``) takes lesca_ctrl from rtl/ through the stock
OpenROAD-flow-scripts flow for ihp-sg13g2, with ``flow/config.mk``, the SDC
``flow/lesca_ctrl.sdc``, the kit's own slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
Liberty as the flow's two corners, and a fixed placement seed. The flow runs in build/flow
with four threads at most and leaves the routed netlist, its OpenRCX parasitics and the
GDS. Its settings are listed below.

.. table:: Flow settings, ``flow/config.mk``

   ===========================  ==========================================================
   Setting                      Value and reason
   ===========================  ==========================================================
   Synthesis                    read_slang front end, so the lesca_select instances stay whole
   CORNERS                      slow and fast, each with the kit's Liberty
   HOLD_SLACK_MARGIN            50 ps, for the step from the flow's wires to the extraction
   CORE_UTILIZATION             40%, room for repair buffers and a ring-sized core
   PLACE_DENSITY                0.60
   Clock tree                   8 sinks a leaf, a buffer every 100 um, buf_8 root, buf_4 tree, buf_2 leaves
   Tracks                       0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' grid
   Global route                 30% of each layer held back
   Fill                         fill cells alone, since the kit's decap cells break rule M1.b
   ===========================  ==========================================================

Left to itself the tree builder took buf_16 at every level, 200 of them, and the logic
drew 9.21 mW (routed design, typical library). Naming the root, tree and leaf buffers
brought the clock tree's share from 4.35 to 1.66 mW with the same 190 buffers.

The SDC holds clk_ref at 10 ns with 100 ps of setup and 50 ps of hold uncertainty, every
input driven by a buf_4, 20 fF on every output and a fanout limit of 8, which the flow meets
by buffering the internal reset net (667 buffers in 234 nets). The derate is 0.95 early and
1.05 late on every cell and net. The port budgets are given below.

.. table:: Port budgets, ``flow/lesca_ctrl.sdc``

   ===========================  =======================================  ==============================================================
   Ports                        Constraint                               Reason
   ===========================  =======================================  ==============================================================
   pd_early                     input 0.04 to 1.15 ns                    Detector decision, slowest at the slow, 1.14 V, -40 C crossing
   reg_addr, reg_wdata, reg_we  input 0.3 to 3.0 ns                      Register block on clk_ref
   div_state, rst_n             at most 2 ns to the first flop, no hold  Asynchronous, into two-flop synchronisers
   band and the other outputs   output 0 to 2.0 ns                       Bank and varactor drivers
   fine                         output 0 to 2.0 ns, both edges           Changes on both edges
   ===========================  =======================================  ==============================================================

10.2 Results
------------

The flow bench (``benches/flow.py``, bench flow) reads the router's final DRC report and log
and its antenna count, then times the routed netlist with the flow's parasitics in OpenSTA,
one session a corner with only that corner's Liberty loaded, the SDC read as it is and the
clocks propagated. It fails when check_setup or the slew, capacitance and fanout checks find
anything. The derate is measured on the worst register-to-register path, timed with the
derate and again without it. The results below come from the whole CI run of commit d94af01
on a clean clone, which routed the design afresh, and equal to the digits given those of
``signoff sim signoff/lesca.toml flow`` on the flow run of the working tree of commit 7c65499
with the same flow files.

.. table:: Flow results (routed layout, OpenRCX parasitics)

   ==================  ==========  ==========  ======================================================
   Row                 Slow        Fast        Worst path
   ==================  ==========  ==========  ======================================================
   route_violations    0                       Five router iterations, from 2780 to 0
   setup_slack         +0.714 ns   +1.850 ns   fine[63] to its port on the falling edge at slow, rst_n into its synchroniser at fast
   hold_slack          +0.114 ns   +0.054 ns   reg_wdata[9] into kp_gear1 at slow, band_level into band_stage at fast
   timing_derate       5.0%                    Measured, late and early
   ==================  ==========  ==========  ======================================================

The recovery of the internal reset, -13.8 ns at slow on the synthesis record of section 9,
is +2.41 ns at slow and +3.85 ns at fast on the routed design, and its removal +0.856 and
+0.316 ns. The design holds 6999 cells, 709 of them flops and 277 in the clock tree, in 97,337
um2 at 41% of a 524.5 um square die. The routed layout is shown in
``doc/img/lesca_ctrl_layout.png`` (``make flow-png``, from the flow's own picture of this
run).

The turns test and the return to gear 0 of section 3.3 add four flops. The whole CI run of
commit a603a4e routed that RTL with no violation and gave setup slack of +0.721 and +1.850 ns
and hold slack of +0.181 and +0.054 ns at slow and fast, with 7189 cells, 713 of them flops
and 344 clock buffers and inverters, in 99,113 um2 at 41% utilisation.

The flow took 1515 to 1971 CPU s in four runs of the same design (four or eight threads,
the machine shared with other runs), 1100 to 1130 s of it in the detailed router. With two
threads it took 1281 CPU s and 12 minutes of wall time. A core at 30% utilisation took 1306
CPU s, no less. In the whole CI run of commit d94af01 the flow took 1543 CPU s and 511 s
of wall time on four threads. The flow is thus about 21 to 33 CPU minutes of CI, against the
10 that the CPU budget gives it (failure note on CI close to its CPU limit).

10.3 Power
----------

``tools/logic_power.sh`` gives the logic's power from the routed netlist with the flow's
parasitics, the typical library (1.2 V, 25 C) and the SDC's loads. Every net toggles at 0.1
of the clock and the clock tree at the clock's rate. The power bench takes this figure. The
result is 6.48 mW, 3.97 mW of it in the flops (mostly their clock pins), 1.66 mW in the clock
tree and 0.84 mW in the rest, above the 4.0 mW share of the power budget (pending
logic_power_share). The power bench of the whole CI run of commit a603a4e, with the turns
test and the return to gear 0 of section 3.3, gives 6.57 mW.

11. Open items
==============

The whole transistor loop has not been run on the gear-1 hand-over of section 3.3, so its
lock rise on transistors is still that of the failure note on its late lock.

The band search, the fine preset and the restarts have been run on the behavioural model
above and, through the logic bench, on the project's loop model with the three corner
tables and several start phases, both without noise. A frequency error beyond the pull-in
range of gear 0 (a warm start one or more bands off) gives decisions with no net sign, so
the integral does not reach a rail, and the band search is repeated only by the third
restart in the stored band. Where band 0 or 31 needs a code within a few LSB of the rail,
the integral can touch the rail in tracking and repeat the band search.

The band hop has been run only on the behavioural model, with a noiseless DCO and a linear
drift. S is measured once, in the band that calibration picks, and bands further away may
have a different step. In the co-simulation wrapper the warm start writes CONTROL = 0x004D,
so the hop is off in every transistor loop run.

A slip of one state with a steady index is found only by the lean test, 256 cycles after
it. The threshold of four windows rests on the behavioural hop cases and the logic bench's
drift cases, not on a run with noise.

The return to gear 0 of section 3.3 has been run on the model without noise and in one
settling run at typical, with the fitted oscillator and dividers. No whole transistor loop
and no model run with noise has started from a first error beyond 250 ps.
