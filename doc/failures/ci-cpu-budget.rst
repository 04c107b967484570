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

5. Status
=========

Open. The whole CI run of commit 3cf8045 took 249.1 CPU minutes before its tests, on a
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
