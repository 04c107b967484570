.. ==========================================================================
.. bench-cpu-solver.rst  startup and div16 benches over their CPU share
.. ==========================================================================

=======================================
Startup and div16 benches over budget
=======================================

1. Symptom
==========

The whole CI run of commit ca241f2 took 170.9 of its 180 CPU minutes, and the runs planned
after it needed about 15 minutes more. The startup bench took about 390 CPU s a corner and
the div16 bench about 160 s.

2. Cause
========

The start-up run of the startup bench was solved with the default sparse solver of ngspice,
while the decks of the dco bench use KLU. It takes about 26,000 time points, at 20 ps
up to 125 ns and about 4 ps once the tank swings. The eight divider trials of the div16 bench
ran at a 50th of the CK period, although the trials beside the limit end the same way at a
25th.

3. Fix
======

The start-up run is solved with KLU, and each divider trial runs at a 25th of the CK period.
Every row figure held within its resolution (lesca_dco_tail datasheet, section 5, and
lesca_div16 datasheet, section 6). The machine was shared, so the CPU of one deck moved by
up to a third from run to run. Run by hand one after the other at typical, the start-up
deck took 439 CPU s with the default solver and 362 s with KLU. The div16 bench went from
182 to 147 CPU s at typical.

4. Status
=========

Open. The two changes save about 2 CPU minutes a corner at typical, short of the 5 minutes
a corner that were needed. The dco and stress benches were left unchanged.
