.. ==========================================================================
.. lesca_model.rst  loop model datasheet
.. ==========================================================================

===========================
lesca_model, the loop model
===========================

1. Design
=========

lesca_model is an event-driven C++17 model of the whole loop around the Verilated
lesca_ctrl. It is built by ``make model`` from the same ``rtl/`` sources that the chip
uses (``verilator --cc``, one thread, no timing) into ``build/model/lesca_model``, and
it touches the logic through its ports alone. The sequencer state, gear and integral that
it prints are read through the register port, so it makes no assumption about the names
inside the logic.

The DCO phase is integrated between events from the frequency table of the corner. The
logic's outputs reach the tank after the measured logic and driver delays, the divider
state is handed to the logic as its synchroniser samples it, and the detector decides
from the feedback level at its balance point with its own time noise. Every noise source
has its own seeded generator, so a source that is turned off leaves the sequences of the
others unchanged. Every figure that the model gives is a model figure. Its random jitter
is an estimate from the noise levels of the parameter file, which come from simulated
device noise and sensitivities.

2. Parameter file
=================

The parameter file is plain text with one entry a line, '#' comments and SI units. Every
key of the table below except fm, tj, pull and drift is required, each band 0 to 31 needs exactly one
dco_band line, and noise source names must be unique and other than all and none. An
unknown key, a repeated key, a missing band or a malformed number stops the model with a
message and a non-zero exit.

.. table:: Parameter file

   =================  ======================  ====================================================
   Key                Values                  Meaning
   =================  ======================  ====================================================
   corner             NAME                    Corner name, carried for the record
   f_ref_hz           F                       Reference frequency
   dco_band           B F0_HZ F64_HZ          DCO frequency of band B at fine 0 and at fine 64,
                                              linear between, F64_HZ above F0_HZ for a
                                              reversed fine bank
   fine_delay_s       D                       Rising clk_ref edge to a new fine code acting on
                                              the tank (logic, driver, unit)
   band_delay_s       D                       The same for a band change
   feedback_delay_s   D                       DCO edge to the feedback edge at the detector's D
                                              input (div2, strobe buffer, div16)
   reference_delay_s  D                       REFIN edge to clk_ref at the logic and the detector
   balance_s          B                       t_fb - t_ck at which the detector decides early and
                                              late equally often
   decision_s         D                       Detector decision time after the clock edge, less
                                              than half a reference period
   startup_dco_s      T                       DCO start after dco_en
   fm                 NAME WHITE FLICKER      Frequency noise of one source, one-sided
                                              S_f(f) = WHITE + FLICKER / f in Hz^2/Hz
   tj                 NAME RMS_S              White time jitter of one source at the detector,
                                              drawn once a reference cycle
   pull               OFFSET_S PULL_S         Detector's pull on the feedback edge at the offset
                                              t_fb - t_ck, one line a point, offsets increasing
                                              and spanning balance_s (replay only)
   drift              T_S HZ                  Tank drift T_S after the divider's first release,
                                              one line a point, times increasing (replay only)
   =================  ======================  ====================================================

3. Command line
===============

The model is run as shown below, and its options are listed in the table that follows.

::

   lesca_model PARAMS --mode cold|warm|modulate --cycles N --seed S
               --noise all|none|NAME[,NAME...] [--start-phase X]
               [--band B --integral U --first-error E] [--pm-freq HZ --pm-amp S]
               [--reg ADDR=VALUE ...] [--writes-only] [--settled-dco]
               [--target-offset-hz F] [--drift-ppm-per-us R]
               [--slip-at CYCLE] --out FILE.csv

.. table:: Options

   ======================  ===========================================================
   Option                  Meaning
   ======================  ===========================================================
   --mode cold             Reset and the register defaults: waits, band search, preset,
                           gears
   --mode warm             Warm start through the registers, with the reference placed
                           for a first error E (section 5)
   --mode modulate         As warm, then the reference phase is modulated by
                           pm-amp sin(2 pi pm-freq t) from the placed edge on
   --cycles N              Reference cycles, one output row each
   --seed S                Seed of every generator
   --noise                 Sources that are on, by name, or all or none
   --start-phase X         REFIN rises at (n + X) / f_ref, X in [0, 1)
   --band, --integral      Warm band and integral (fine units, written as 7.9)
   --first-error E         Time error of the first feedback edge after the release
   --reg ADDR=VALUE        Register writes after the internal reset releases, one a
                           cycle, in order, in decimal or 0x hexadecimal. The option
                           may be repeated. A warm run sets the warm start itself, so
                           a write to CONTROL must leave bits 1 and 2 clear there.
   --writes-only           The host makes the --reg writes alone, from the third rising
                           edge after rst_n rises, as the loop bench's d_cosim wrapper
                           does. A warm run then needs a CONTROL write with bit 2 set,
                           which starts the warm run in place of the sequence of
                           section 5.
   --settled-dco           The DCO runs from the edge that raises dco_en, with no
                           start-up delay
   --target-offset-hz F    Adds F to every table frequency, which moves the loop's
                           balance along the fine code
   --drift-ppm-per-us R    Scales the table by 1 + R t, with t in us (temperature
                           drift)
   --slip-at CYCLE         Swallows one STB0 cycle at that reference edge. The option
                           may be repeated, and two at one cycle swallow two.
   ======================  ===========================================================

The exit status is 0 for a finished run, 1 for a bad parameter file or a run that cannot
go on (for example a warm register write that reads back wrong), and 2 for a bad command
line.

4. Equations
============

4.1 Oscillator
--------------

The DCO frequency holds between events and is

   f(t) = (F0_b + (F64_b - F0_b) k / 64 + F_offset + D(t - t_r1)) (1 + R t) + sum_i df_i(t)

where b and k are the band and the number of fine units on as they act on the tank, and
the noise terms df_i are those of the fm sources. D is the drift table, interpolated and
held at its ends, from the divider's first release t_r1 on, and zero before it or without
a table. Like every term it is taken when the frequency is next set, at each code change
and clk_ref edge. The phase is phi(t) = integral of f dt,
in DCO cycles. The DCO gives no edges before dco_en and starts startup_dco_s after the
clk_ref edge that raises it, or on that edge with --settled-dco. startup_dco_s may be left
out of a parameter file only for --settled-dco runs: a run that needs the start-up delay
without it stops with an error. The loop bench's replay is such a run, so its loop mode
writes no startup_dco_s and skips the DCO start-up run that measures it. A starting DCO takes, within one STB0 period, the phase of an
oscillator that has run since t = 0 at its start-up frequency, so --start-phase moves the
divider against the reference. The DCO stops at once when dco_en falls.

4.2 Noise
---------

Each fm source is updated on every edge of clk_ref and held for the half period h that
follows. White FM adds a frequency of standard deviation sqrt(WHITE / (2 h)), which gives
the phase random walk of variance WHITE h / 2 cycles^2 that the one-sided density
requires. Flicker FM is the sum of 16 first-order processes with corners spaced three to
a decade from 1 kHz to 100 MHz, each of variance FLICKER ln(10) / 3 Hz^2, whose sum has
the density FLICKER / f. The corners start a decade below the 10 kHz edge of the jitter
band, so that the density holds there. Note that the hold over h gives the noise a sinc^2
roll-off of 0.9 dB at 50 MHz. Each tj source adds a Gaussian time of RMS_S to the
feedback edge at the detector, drawn once a reference cycle.

4.3 Divider and detector
------------------------

STB0 rises at every even DCO phase. While div_rst_n is low the Johnson state is 0. After
its release at t_r the state index is

   n(t) = floor(phi(t - feedback_delay_s) / 2) - floor(phi(t_r) / 2) - slips, taken modulo 16

so the feedback output, high for indices 8 to 15, first rises 8 STB0 edges after the
release. div_rst_n acts at the falling clk_ref edge on which the logic drives it. The
state given to the logic at a rising edge is the state at that edge. A sample that falls
within 5 ps of a state change reads the old or the new state, chosen by the aperture
generator, which has its own seed like a noise source.

The detector decides at t_ck + decision_s for the clk_ref edge t_ck, and pd_early is the
feedback level at t_ck + balance_s minus the cycle's time noise. It is therefore 1 when
the feedback edge with its noise leads the clock edge by more than the balance point. A
decision time of more than half a period would be captured a cycle late, so it is
refused.

4.4 Outputs
-----------

error_s is e + P(e), with e = t_fb + noise - t_ck - balance_s for the feedback edge
nearest the balance point and P the pull table at the offset e + balance_s, interpolated,
held at its ends and zero without a table. The pull is zero at the balance point and
leaves the decisions as they are. A warm start places its edges on e + P(e), found by
bisection. It is empty while the divider is in reset or the DCO is off, and for the first
edge after a release that lies more than half a period away. output_s is the time by
which the DCO lags an ideal clock at 32 f_ref,

   output_s(n) = (phi_ideal(n) - phi(t_n)) / (32 f_ref)

taken at the unmodulated clk_ref edge t_n. The ideal clock is aligned at the first
feedback edge of each release so that a loop locked on the balance point reads zero, and
output_s is empty before the first such edge.

5. Warm start
=============

A warm run writes the registers below, one a cycle from the fourth rising edge after
rst_n rises, since the internal reset releases on the second. The warm band and integral
are read back before the control write, and a mismatch stops the run.

.. table:: Warm start writes

   =============  ===========================  ============================================
   Register       Value                        Note
   =============  ===========================  ============================================
   WAITS          bias 2, DCO startup + 2      DCO wait in whole cycles, rounded up
   WARM_BAND      --band                       Read back
   WARM_INTEGRAL  round(512 --integral)        Read back, 7.9 format
   --reg writes   as given                     After the warm codes, before control
   CONTROL        read value with bit 2 set    Read first, so other fields keep their values
   =============  ===========================  ============================================

With --writes-only the table above is replaced by the --reg writes in the order given, one
a cycle from the third rising edge after rst_n rises, with no read-back. This is the
sequence of the loop bench's transistor run, and its replay uses it with --settled-dco,
because the transistor run's tank has settled during its long DCO wait.

At the first divider release after the warm start, the model predicts the first feedback
edge from the pending code changes and moves every later reference edge, as the
transistor bench moves its reference source, so that the reference edge nearest that
feedback edge gives the error --first-error. The prediction is repeated on each falling
edge until the feedback edge, since the code changes of the rising edges in between are
not known at the release. It holds the present noise, so the first error is exact with
--noise none, and for errors up to fine_delay_s after the reference edge, whose own code
change can only act later.

6. Event order
==============

Events are taken in time order, and events at one time in the order they were made. A
rising clk_ref edge (REFIN plus reference_delay_s) finishes the previous row, steps the
fm sources, draws the cycle's time noise, applies a slip, hands the sampled divider state
and the next register access to the logic, evaluates it and records the row. It then
schedules the decision, the falling edge, and any band, fine or dco_en change after its
delay. A falling edge steps the fm sources, evaluates the logic, handles a release or
reset of the divider (placing the reference in a warm run) and schedules the next rising
edge. The first falling edge also releases rst_n. Code changes and DCO start and stop
change the frequency from their own time on.

7. Output table
===============

The model writes one row a reference cycle, with the header below exactly.

.. table:: Output columns

   ========  ============================================================================
   Column    Meaning
   ========  ============================================================================
   cycle     Reference cycle from 0
   time_s    REFIN rising edge
   error_s   Time error at the detector against its balance point, section 4.4
   output_s  Lag of the DCO behind an ideal 32 f_ref clock, section 4.4
   band      band output of the logic after the edge
   fine      Units on in the fine output after the edge
   integral  Integral in fine units, read through the register port
   gear      Gear, read through the register port
   locked    locked output after the edge
   lol       lol output after the edge
   cal_fail  cal_fail output after the edge
   state     Sequencer state, read through the register port
   ========  ============================================================================

The port is shared with the host writes, so the state and gear (register STATE) and the
integral (register INTEGRAL) are read on alternate idle cycles. They lag by one or two
cycles and keep their last value while the host writes, which makes them diagnostics
only.

8. Logic bench
==============

The logic bench (``benches/logic.py``, bench logic) closes the loops of lesca_ctrl around
the model. It builds nothing, since ``make`` builds the model, and runs each case file of
``tests/cases/logic`` with the noise off. A case names its DCO table, its start, its
target and faults, and its expected end state, and the bench prints every case as passed
or failed with the reasons. It prints ``failures`` (the failed cases, an unreadable case
included) and ``cal_fail_flagged``, which is 1 when every calibration-failure case ends
with cal_fail = 1 and locked = 0.

The tables of the slow, typical and fast corners were typed from the dco bench on the
schematic, and each file names its run. Their delays are round plan values, because the
bench judges the logic and not the loop timing. A case moves 3.2 GHz on the table with a
target, which places it a fraction of a band step above a band's mid-scale (mid), at a
fine code of a band (code), or beyond the fine ends of band 0 (top) or band 31 (bottom).

The end states and the extra checks are defined below.

.. table:: Verdicts of the logic bench

   ============  ======================================================================
   Check         Passes when
   ============  ======================================================================
   locked        The last row has locked 1, lol 0, cal_fail 0, and the time error of
                 each of the last 100 cycles is within 5 ps
   lost          The last row has locked 0 and lol 1
   cal_fail      The last row has cal_fail 1 and locked 0
   lock_by N     locked first rises at cycle N or earlier (2000 cycles is the 20 us of
                 the lock-time row)
   keep_lock     Once high, locked stays high and lol stays low to the end
   no_lock       locked never rises
   lol_rises N   lol rises at least N times
   fine_rail R   The integral reaches R, and while it is within one unit of R the fine
                 code is within 2 units of R and never steps by more than 2
   rise_by N     locked first rises within N cycles of the first feedback edge
   lol_by N      lol first rises at cycle N or earlier
   relock_by N   locked rises again within N cycles of the first lol rise
   ============  ======================================================================

A warm start may also set warm_offset_hz, which moves the preset integral by that
frequency from the one that gives 3.2 GHz on the table. The table typ_skew is the typical
table with the divider state sampled 300 ps early, so that the sampled index is steady in
lock and a single slip is seen only by the lean test of the lock detector.

9. Logic bench results
======================

The cases are grouped below with the findings of the design review that they test. The
results are those of ``signoff sim signoff/lesca.toml logic --corner typ`` on the commit
that added the cases, which ran the 36 cases in 1.2 CPU seconds of the model. They come
from the model with the schematic DCO tables and the noise off.

The bench printed failures = 0 and cal_fail_flagged = 1. tests/cases/logic now holds 55
cases, since the slip_single and beyond cases were added with the walk and lean tests of
the lock detector and a case was given to every branch of lesca_ctrl, and the 55-case run
is reported in the lesca_ctrl datasheet, section 7.

9.1 Warm start three or more bands off
--------------------------------------

The run above was made when a warm start with the stored band 3 or 4 steps from the right
one had to end with lol high and never raise locked. The model showed that it never
relocked by itself, even in a run of 60000 cycles. Each loss restarts
acquisition in the stored band, but the DCO is then 57 to 77 MHz off. The feedback phase
turns through a whole reference period in about 56 cycles, so the detector's decisions
balance and the integral wanders near its start instead of running to a rail, and no
band search follows. The loop therefore waited in lol for a restart by the host. With 1
or 2 steps off (up to 38 MHz) the integral reaches a rail and the band search recovers.

lesca_seq now repeats the band search after the third restart in the stored band with no
lock between them, so the cases warm_band_up_3, _4 and warm_band_down_3, _4 expect lock,
and the result above cannot be made again on the present RTL.

9.2 Single slip in lock
-----------------------

One swallowed STB0 cycle changes the divider state by one, which the slip test accepts.
The model gives the state to the synchroniser with the feedback delay, so in lock it is
sampled at its change into the rise state. The sampled index is then 7 or 8 at random,
and after the slip it is 6 or 7. On the typical table the case lost
lock through the state test 4 cycles after the slip and relocked 291 cycles later by a
restart in the stored band. In an earlier run on a plan table (3.52 GHz at band 0, 19.35
MHz a band) the same slip was not caught, locked stayed high, and the tracking gear
removed the 625 ps step with a ringing that lasted about 5000 cycles, with locked high
and errors up to 625 ps. Either way the case ends locked, as DR-3 asks, but a single slip
can leave locked high over a large phase error for about 50 us. Both runs predate the walk
and lean tests of the lock detector. With them the slip_single cases raise lol at cycle 604
to 606 and lock again (lesca_ctrl datasheet, section 3.8).

10. Tests
=========

``tests/test_model.py`` holds the known-answer tests of the binary, on parameter files in
``tests/cases``. A table at exactly 32 f_ref with the loop held open (manual band and
fine) gives a constant error, and a table 1 MHz fast gives an error that falls by
3.125 ps a cycle. A slip moves the next feedback edge by 625 ps, and two by 1250 ps. A
white FM source of 1e4 Hz^2/Hz gives a phase variance within 10% of WHITE t / 2, and a
flicker source of 1e9 Hz^2 gives its level within 15% from 300 kHz to 10 MHz. Turning a
time jitter source on leaves the FM sequence unchanged. A cold start from the plan table
locks, a warm start places its first error of either sign within 0.05 ps, and a slow
reference modulation is followed in phase. A garbled, incomplete or missing parameter
file and a bad command line each make the binary fail.

``tests/test_modelbench.py`` runs the binary on a table whose fine ends are swapped
(tests/cases/model_reversed.params). Its cold start never raises locked, so its lock time
is the run length, and its warm run gives no jitter figure.

``tests/test_logicbench.py`` tests the case reader (a good case, garbled cases, a missing
file), the targets, each verdict in both directions, the cycle-table reader, and the
bench on the model with a passing and a failing calibration case and a garbled one.
