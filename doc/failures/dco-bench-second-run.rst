.. ==========================================================================
.. dco-bench-second-run.rst  lost start-up kick in stepped DCO runs
.. ==========================================================================

=========================================
Lost start-up kick in stepped DCO runs
=========================================

1. Symptom
==========

The dco bench steps through several bands in one ngspice process. In the first version
the second run of a process, band 15 at fine 64, started at 0.07 V instead of 0.4 V and
was still growing at the end, and it read 3.1596 GHz where a run of its own read 3.1694 GHz.

2. Cause
========

The start-up kick is an .ic offset of plus and minus 40 mV on OUTP and OUTN. The operating
point taken with that offset drives about 27 mA through the coil, and the tank starts near
its final swing. A second ``tran`` in the same control block did not take that operating
point again, so it began with the node offset but without the coil current.

3. Fix
======

Every run in the control block now begins with ``reset``, then sets its band and fine
sources with ``alter``. The models are still loaded once per process, and the second run
matches the single run within 0.3 MHz. ``tests/test_dco.py`` checks that the deck holds one
``tran`` per run and a single .ic line.
