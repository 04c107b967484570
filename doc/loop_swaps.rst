.. ==========================================================================
.. loop_swaps.rst  behavioural stand-ins swapped for transistor blocks
.. ==========================================================================

======================================
Loop closure, stand-ins to transistors
======================================

1. Method
=========

The loop was first closed at the typical corner on the behavioural stand-ins of
benches/behavioural with the logic of rtl/ in d_cosim. The stand-ins were then replaced by
their transistor blocks from spice/ one at a time, each swap keeping the ones before it.
Every run uses the deck of the loop bench (benches/loop.py, loop_body): supplies through
1 ohm, the reference from 50 ohm with 100 ps edges, a warm start in gear 1 at band 15, and
200 reference cycles. Before each run a probe of the same deck, halted after the first
feedback edge, set the reference delay for a first error near 30 ps.

These were standalone runs made with the bench's deck functions and a netlist of stand-ins and
leaf cells chosen for each row. The last row is the whole transistor loop, at band 15 and
integral 16.3 set directly, with the bias and tail started from their operating point. No project command repeats them. They used a scratch build
of lesca_loop_cosim that holds bias_en and dco_en high through the warm start (see the
failure note on the warm start), and the stand-in DCO at its planned table (3.52 GHz at
band 0, 19.35 MHz a band, 0.65 MHz a unit, integral 45.8 at band 15).

2. Record
=========

The runs are listed below in the order of the swaps. Locked follows the loop bench: the
lock output rises and stays high, and the time error against the detector's balance point
stays within 5 ps over the last 60 cycles. The balance point is 0 ps with the stand-in
detector and 3.19 ps (from the loop bench's own bisection) with the transistor detector.
CPU is the ngspice run of 200 cycles alone.

.. table:: Swap record, typical corner

   =====================  ======  =======  ========  =========  ======  =========================
   Swapped in             Locked  Rise     Final     Worst      CPU     Note
                                  (cycle)  (ps)      (ps)       (s)
   =====================  ======  =======  ========  =========  ======  =========================
   none, all stand-ins    no      none     10.7      16.0       129     edges on the 6.25 ps grid
   lesca_refbuf           no      none     4.6       10.9       184     edges on the 6.25 ps grid
   lesca_bbpd             no      170      27.9      32.0       412     settles 28 ps off
   lesca_div16            yes     170      0.44      4.74       1565
   lesca_cml2cmos         no      none     16.6      24.5       1145    drifts 20 ps after shift
   lesca_div2             no      none     0.00      5.45       1244    drifts 9 ps after shift
   lesca_bias, lesca_dco  no      none     -114.7    124.9      7963    integral 1.9 units off
   =====================  ======  =======  ========  =========  ======  =========================

3. Notes
========

The stand-in dividers and detector turn analog edges into events at the next time point,
so with any of them in the loop the time error moves in steps of the 6.25 ps time step, and
the lock window of 5 ps cannot be met. The stand-ins show the loop's sign, the gear shift
at cycle 42 and the settling, but not the lock figure.

With lesca_bbpd on transistors and the stand-in divide-by-16, the loop settled 28 ps late
and stayed there, and the lock output rose. The stand-in drives D and DB from ideal sources
with equal edges, so the detector balances at another offset than with lesca_div16, whose
OUTB lags OUT. The run is steady but is not judged against the transistor balance point.

With lesca_cml2cmos and then lesca_div2 on transistors the loop pulled the start error in
during gear 1 as before, but after the shift to the tracking gear at cycle 42 the error
drifted by 20 ps and 9 ps and came back only slowly (a plot of each run shows a ramp over
some 100 cycles). The integral leaves gear 1 a little off the code that holds the phase,
and the tracking gains (Kp 1/16 unit, Ki 1/512 unit a cycle) take that long to remove it.
In the lesca_div2 run the error was back within 5.45 ps over the last 60 cycles, but no
64-cycle lock window passed and the lock output stayed low.

The whole transistor loop ran away from its start at the gear shift and had not come back
by cycle 200. Its warm integral was 1.9 units (1.2 MHz) below the code that the loop needed,
which gear 1 cannot remove in 32 cycles, as the failure note on the warm codes explains.

The lesca_div16 row was run again with the project's own build of lesca_loop_cosim and
the logic of rtl/ as it stood after the runs above (1598 s of CPU). The lock output rose at
cycle 106 and stayed high, the final error was 0.83 ps and the worst error over the last
60 cycles 5.82 ps, so the run just misses the 5 ps window. The stand-in DCO and divide-by-2
still put the strobe edges on the time grid in that row.
