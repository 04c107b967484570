.. ==========================================================================
.. ci-cpu-budget.rst  CI close to its CPU limit before the drawn bank
.. ==========================================================================

===============================================
CI close to its CPU limit before the drawn bank
===============================================

1. Symptom
==========

The whole CI run of commit 0455823 took 176.5 of its 180 CPU minutes. The extracted
lesca_dco_core in every bench that includes it and the configuration of the drawn block
(DRC, LVS, extraction, the bank bench at three corners and a layout fault) will add several
minutes, so about 15 CPU minutes must be saved. The larger parts of that run are given
below (CPU s a corner at typ, slow and fast, from the benches' own cpu_s, or from file times
where a bench prints none).

.. table:: CPU of the larger parts of the CI run of commit 0455823

   ===================================  ======================  ===========================
   Part                                 CPU s a corner          Content
   ===================================  ======================  ===========================
   loop bench                           1237, 1181, 1276        ten-cycle transistor run
                                                                837, 792, 857
   model bench                          660, 553, 582           block runs about 330
   varactor_inverter fault reruns       214, 203, 219           block runs of the model
                                                                bench
   dco bench                            469, 441, 475           64 band runs of 2 ns
   power bench                          838, typ only           power run 623
   startup bench                        280, 236, 277 (wall)    220 ns from a supply ramp
   div16 bench                          112, 113, 108
   ===================================  ======================  ===========================

2. Cause
========

Every run of lesca_pll costs about 2.4 to 2.9 CPU s a ns, most of it in the 128 rfmode
varactors, and the ten-cycle transistor run simulates about 307 ns. Of those, 160 ns are the
DCO wait, because the logic turns the bias and the DCO off after reset and on every warm
start (lesca_ctrl passes through its bias state), so the tank and the tail's one-shot
restart from rest inside the run. While DCO_EN is low the tail's XMD discharges the filtered
gate, so a run cannot be started from a settled .ic and keep it through the logic's own start.

3. Changes made
===============

Each change below leaves every printed figure of its benches as it was, to the digits
printed. The CPU is that of the changed runs made one after the other on a lightly loaded
machine (standalone, ``measure_detector`` of commit 4aa40b1 against commit 219a05b, with the
decks and balance points of the benches' own runs, schematic).

.. table:: Savings made

   ===================================  ======================================  ================
   Run                                  Change                                  CPU s saved
   ===================================  ======================================  ================
   Detector delay and decision runs     Stop 300 ps after the sampler fires,    6.3, 6.9, 9.5
   of the model parameters (model,      as the bisection runs do. The buffer    a bench at typ,
   loop and the fault's reruns)         delay and both decision times came out  slow, fast
                                        the same (104.5786 and 289.5234 ps at
                                        typ, 138.6288 and 470.7703 ps at slow,
                                        83.48071 and 197.8275 ps at fast)
   Probe run of the detector's pull     Shared with the balance bisection,      2.6 at typ,
   (loop and power benches)             whose first run has the same deck       each bench
   ===================================  ======================================  ================

With the three benches at three corners and the power bench, this is about 80 CPU s a CI
run. The model, loop and power benches at typ gave every figure but cpu_s unchanged
(``signoff sim`` at commit 219a05b against commit 4aa40b1).

The settled swing's tail-gate search started 8 mV below its target and moved the .ic by
the miss over a gain of 0.85, and took three short runs at every corner. On the extracted
core the gate's mean sits 1.94, 1.53 and -0.35 mV from its .ic at slow, typ and fast and
follows the .ic one to one (the three runs of each corner, loop and model benches at commit
7c8894f), so the search now starts 1.6 mV below and takes the gain as 1.0 (commit 20160b0).
The loop bench at slow and the model bench at typ then reached the gate in one run, against
three, each within the 0.4 mV of the search, which saves about 17 CPU s a run in the loop,
model and power benches and the fault's reruns, some 4 to 5 CPU minutes a CI run. The DCO
reads move by the gate's landing, at most about 0.02 MHz, so the figures of those benches
change in their last digits. With this search the fast read moved by 0.17 MHz, and the
whole CI run of commit 3cf8045 failed the fast transistor run. The cause was the reads'
window inside the swing's settling from its .ic, and the search now also scales the .ic's
step, which takes one more short run at typ (failure note on the DCO reads taken inside the
swing's settling).

4. Checked and not made
=======================

.. table:: Ideas checked

   ===================================  ===============================================================
   Idea                                 Result
   ===================================  ===============================================================
   Transistor run from the settled      The deck held BIAS_EN and DCO_EN high and left the logic's
   swing with a short DCO wait          enable outputs open, with the tank and tail gate started as the
                                        settled reads start (typ, the loop bench's codes, balance and
                                        pull). The logic still moves the band from 16 to the warm band
                                        when its writes land, and the DCO then ran 6.0, 2.2 and 0.6 MHz
                                        low 40, 50 and 60 ns into the run. A 20 ns wait placed the
                                        first error at 43.4 ps and failed. A 60 ns wait passed with a
                                        first error of 16.9 ps, a fall of 11.6 ps, a gain of 2.16 ps a
                                        unit and the DCO 0.07 MHz above its read, against 19.0, 13.1,
                                        2.41 ps and 0.31 MHz with the 160 ns wait, and simulates 207 ns
                                        in place of 307 ns. The figures move and the enables no longer
                                        come from the logic, so it is not made.
   The same start at three corners,     Tried again on the kick of commit 19c71db (signoff sim of bench
   with 40 and 110 ns waits             loop, extracted core, one corner a run, three at a time). With
                                        40 ns the bank had not settled from the band 16 that the logic
                                        sets first: the DCO ran 1.03 MHz low at typ and 0.73 MHz low at
                                        slow, and the slow first error was 14.9 ps, outside the placed
                                        window. With 110 ns typ and fast passed (DCO 0.01 and 0.25 MHz
                                        above 3.2 GHz), and slow placed its first error at 14.57 ps and
                                        failed. Its transistor runs took 946, 913 and 1037 CPU s
                                        against 1108, 935 and 1044 s from rest, since the held tank
                                        swings from the first ns where the old start's tank is off for
                                        its first 22 ns, so it is not made.
   Looser truncation tolerance for      ngspice refuses ``option`` after a stop (option used in invalid
   the wait alone                       context), and the resumed run ends there.
   KLU on the detector decks            4.60 against 4.55 CPU s for a bisection run and 8.69 against
                                        7.50 s for a decision run, so no gain.
   No band step run in the loop         The replay's codes move from cycle 12 on when the band delay is
   bench                                0.1 ns in place of 2.5 ns, so the run is needed.
   Shorter startup bench                At slow the swing still grows over the last 30 ns (0.704 to
                                        0.707 V peak differential), so the final swing needs the
                                        whole run.
   DCO wait of 140 ns                   On the placement of commit c7ffa10 and the logic of commit
                                        f6c59d2 the loop bench passed at typ and slow, and failed at
                                        fast on its fall rule, 9.73 ps against the 9.74 ps that it
                                        needs, with the DCO 0.51 MHz above its read (signoff sim on
                                        commit a99b12c with the wait edited).
   Balance bisection over 25 ps in 12   The placement's pull table takes the bisection's runs, and
   runs                                 its test aims the target run within 0.05 ps only with the
                                        100 ps bracket, so the change was reverted (commit a99b12c).
   ===================================  ===============================================================

The tolerance of the tail gate landing, the 140 ns wait and a truncation tolerance of 14 in
the transistor run were tried before (loop bench datasheet, sections 2, 3 and 5) and moved
the transistor run's figures. The dco bench's read window and its re-reads are at their
minimum (lesca_dco datasheet).

5. Budget of 110 CPU minutes
============================

The budget is now 110 CPU minutes for the whole of .ci/run, so that the logic's flow fits
within 120 and a machine with two cores ends within CI's 120 minutes. A whole CI run of
commit 2970623 on a clean clone took 56 minutes of wall time and 307.6 CPU minutes on
another machine of this kind, where the run of commit 7f83c28 had taken 209.9 on this one.
Its parts are given below, with the same benches of commit 2970623 run here one at a time
at typ (``signoff sim``, up to four other runs on the 8 cores).

.. table:: CPU before the changes (CPU s at typ, slow and fast)

   ==================  ====================  ============================
   Part                CI run of 2970623     signoff sim here at typ
                       (307.6 CPU min)
   ==================  ====================  ============================
   loop bench          2318, 1993, 2270      1515 (transistor run 1084)
   model bench         1047, 918, 969        670
   dco bench           747, 736, 791         403
   power bench         1387                  858 (power run 617)
   div16 bench         about 195 a corner    142
   startup bench       not given             367
   stress bench        not given             72
   quad bench          not given             186 (30 samples)
   faults              695 s of wall time    not run
   tests               224 s of wall time    208 (make test)
   ==================  ====================  ============================

Three attempts were recorded, each measured against these figures.

.. table:: Attempts on the budget

   ===  ============================================  ==============================================
   No.  Change                                        Result
   ===  ============================================  ==============================================
   1    The power bench brings the loop to lock from  Kept. Power bench 783 CPU s at typ against 858
        the warm codes alone and places the           (signoff sim, commit 692158a), total 19.308 mW
        reference after a zero offset, with no        as before. Model bench 575 s at typ in CI
        balance bisection and no pull runs. The       against 670 by signoff sim. make test 95 CPU s
        model record is parsed whole where it is      against 208, with the settling run's integration
        clean (0.9 s in place of 2.1 s for 205000     test in make test-long (passed, 88 s)
        cycles, field by field on any fault). The
        settling test that repeats the loop bench's
        run moves to make test-long
   2    The power run starts on the settled swing     Not kept. The power run took 620.6 CPU s
        with the enables held by the deck and a       against 617.2 s, since the tank swings from
        60 ns wait in place of 100 ns                 the first ns where the logic's start leaves
                                                      it off for about 22 ns. The DCO read 5.917
                                                      against 5.954 mW, as the tail's boost never
                                                      ran
   3    The 128 varactor devices on rfmode=0 (the     Not kept. A 10 ns run of the dco bench's deck
        kit's quasi-static PSP) in place of           took 14.7 CPU s against 25.3 s, 42% less, but
        rfmode=1, whose card runs the NQS model       band 0 at fine 0 read 3.4635 against 3.4521
                                                      GHz, since the RF card's charge width and
                                                      length differ, so the fine bank would be
                                                      resized and every DCO figure re-judged
   ===  ============================================  ==============================================

The other levers were measured and not made. They are listed below.

.. table:: Levers weighed

   ===================================  ===============================================================
   Lever                                Measure
   ===================================  ===============================================================
   dco bench reading two codes in one   Eight 2 ns runs of the bench's deck took 51.0 CPU s and one
   run                                  16 ns run 36.8 s, so a restart costs about 1.8 s of a 6.4 s
                                        run, 1.1 s of it in the reset that brings the hand-over's
                                        .ic values in. A code change inside a run must wait for the
                                        VL node, which the hand-over carries because it recovers
                                        over about 8 ns, and for the bank's 2.5 to 4.5 ns, which
                                        costs more than the restart
   KLU on the quad and detector decks   7.29 against 4.63 CPU s (quad), 4.45 against 4.70 s
                                        (detector), the same figures
   PSP compiled here                    openvaf-r with the kit's sources gave a file identical to
                                        the kit's psp103.osdi
   Setup of a lesca_pll deck            4.2 CPU s before its first step (parse 1.6 s, operating
                                        point 1.8 s), about 110 decks a CI run
   Varactor fault stopped at the        A bench that stops is no catch and the row needs a model
   reversed gain                        figure (DR-32), which needs every block run of the model
   ===================================  ===============================================================

The profile of a lesca_pll transistor run (perf, typical) puts 35% of its CPU in the PSP
evaluation, 20% in the NQS PSP of the varactors, 11% in libm and 30% in ngspice itself.
The CPU therefore follows the nanoseconds simulated at 3 to 3.5 CPU s a ns, and the three
ten-cycle transistor runs alone took 3277 CPU s in CI, 55 of the 110 minutes, with their
DCO wait and truncation tolerance kept as they are.

The whole CI run of commit 72f9d61 on a clean clone with an empty HOME passed in 38.5
minutes of wall time and took 201.1 CPU minutes (199.5 user, 1.6 system), tests included.
Its parts are given below.

.. table:: CPU after the changes (whole CI run of commit 72f9d61, CPU s)

   ==========================  ======  ======  ======  ======
   Part                        typ     slow    fast    total
   ==========================  ======  ======  ======  ======
   loop bench                  1512    1364    1491    4366
   of it the transistor run    1137    1024    1117    3277
   model bench                 575     588     653     1816
   dco bench                   417     387     418     1223
   startup bench               385     325     446     1156
   varactor_inverter fault     288     259     297     844
   power bench                 738                     738
   div16 bench                 158     176     165     500
   quad bench (30 samples)     151     141     162     453
   bbpd bench                  143     134     156     432
   stress bench                92      85      77      254
   the rest                                            284
   ==========================  ======  ======  ======  ======

The rest holds the build, the tests (112 s of wall time), the logic and reset benches, the
bank bench, the other two faults and the drawn core's configuration. The figures of the
README's table of results are those of the CI run of commit 7f83c28 to the digits that the
table gives. The power window's worst period reads -3.18 ps against -3.30 ps in the power
bench of commit 2970623 at typ here, since the reference is now placed from a zero offset,
and the quad, startup and bbpd benches print a cpu_s figure of their own.

The whole CI run of commit b52c5a4, whose code differs from commit 72f9d61 only in the
model record reader's refusal of a number too large for a float, passed in 40.8 minutes
and took 214.2 CPU minutes (212.5 user, 1.7 system) with the same figures. Its benches
took 0 to 20% more CPU than in the run before (dco bench 494, 474 and 541 CPU s, power
bench 887 s, loop bench 1587, 1407 and 1529 s), so two runs of one machine differ by about
6% in all.

The logic's layout flow (``make flow``, part of ``make all``) came after these attempts.
It costs CPU as listed below, each run of the same design and settings but for the ones
named, on this machine while other runs shared it.

.. table:: CPU of the logic's flow

   =====================================  =======  ===========  =====================
   Run                                    Threads  CPU (s)      Detailed router (s)
   =====================================  =======  ===========  =====================
   First settings, buf_16 tree            8        1221         966
   Core at 30% utilisation                4        1306         not read
   First settings                         2        1281         not read
   Named tree buffers                     4        1515         not read
   Named tree buffers                     8        1971         1128
   Named tree buffers                     4        1597         not read
   Named tree buffers, whole CI run       4        1543         not read
   =====================================  =======  ===========  =====================

The whole CI run of commit d94af01, the first with the flow, passed on a clean clone in 49.3
minutes of wall time and took 239.1 CPU minutes (236.8 user, 2.3 system), against 214.2 for
commit b52c5a4 without it. Its benches took the CPU seconds below, with the flow's build
counted apart.

.. table:: CPU by bench, whole CI run of commit d94af01 (CPU s, typ, slow and fast)

   ==============  ====================
   Part            CPU (s)
   ==============  ====================
   loop bench      1571, 1400, 1547
   model bench     615, 667, 712
   dco bench       485, 420, 451
   startup bench   384, 312, 409
   power bench     799 (typ)
   bbpd bench      149, 160, 156
   div16 bench     142, 137, 146
   stress bench    72, 75, 74
   flow (build)    1543
   flow bench      5
   ==============  ====================

The router's first pass leaves 2500 to 2800 violations, and four more passes clear them,
which holds the flow at 20 to 33 CPU minutes, against the 10 that the budget gives it.
Eight threads cost more CPU than four in the global placer (486 against 34 CPU s in the
slowest case), so the flow runs on four at most. With the platform's own tracks the router
still had 4737 violations half-way through its first pass, and that run was stopped.

6. Status
=========

Open. The budget is not met: 201.1 and 214.2 CPU minutes in two whole CI runs against 110
after three recorded attempts, and 239.1 with the logic's flow (commit d94af01).
The changes kept saved about 9 minutes against the 209.9 of commit 7f83c28. The transistor
runs take 55 minutes, and the other benches' block runs cost what their simulated
nanoseconds cost, most of it in the varactors' NQS model. Reaching 110 needs a change of
design that re-judges the figures, such as the fine bank on the quasi-static model, or
fewer nanoseconds in the transistor run's DCO wait, which the tail's one-shot sets.

Before the budget of 110 minutes the note stood as follows. The whole CI run of commit 3cf8045 took 249.1 CPU minutes before its tests, on a
machine where every unchanged run took some 45% more CPU than in the run of commit c63e937.
The whole CI run of commit 7f83c28 passed and took 209.9 CPU minutes in all, tests included,
with its transistor runs some 28% slower than in the run of commit c63e937 (pending
ci_cpu_budget). About 80 CPU s a CI run was saved by the detector changes and one or two
short runs a bench and corner by the gate search, and the new step search adds one short run
at typ. The rest is in the transistor runs of the loop and power benches, whose DCO wait
follows from the logic's warm start and the tail's one-shot. The start on the settled swing
with the enables held by the deck, tried at typ with 60 ns and at three corners with 40 and
110 ns, did not keep the placement at slow and saved little at 110 ns. A warm start that
leaves the bias and the DCO enabled, or a shorter one-shot of the tail, would change
lesca_ctrl or lesca_dco_tail and re-judge the transistor figures, and neither is made.
