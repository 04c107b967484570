.. ==========================================================================
.. lock-steady-slip.rst  lock declared during a steady slip
.. ==========================================================================

===================================
Lock declared during a steady slip
===================================

1. Symptom
==========

In the loop model, with auto-restart and the hop off and the target 6 MHz below code 0 of
band 15 on the typical table (case beyond_typ_low_6mhz), locked rose for 27 cycles about
every 500 cycles, with time errors up to 1.31 ns while it was high. On the slow table 5.5
MHz below code 0 gave 43 cycles every 553.

2. Cause
========

The loop slips through a whole reference period in about 500 cycles, so the index changes
by one state every 31 cycles and the slip test never fires. The decisions change sign once
as the feedback edge passes the reference edge, so a window centred on that crossing is
balanced while the index is still within 2 of the rise state. The integral stays 0.2 to 0.9
units above the rail because the decisions reverse on every half turn, so the rail test
never fires either.

3. Fix
======

The lock detector remembers the sign of the last nonzero index change in the tracking gear,
and a second change of the same sign is a loss. A steady slip raises it at every state after
the first, so no window completes. The four cases beyond the fine range of the logic bench
now end lost with locked never high.
