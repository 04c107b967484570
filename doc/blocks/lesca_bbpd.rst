.. ==========================================================================
.. lesca_bbpd.rst  bang-bang phase detector datasheet
.. ==========================================================================

====================================
lesca_bbpd, bang-bang phase detector
====================================

1. Design
=========

lesca_bbpd is a StrongARM sampler followed by an SR latch. While CK (clk_ref) is low, the
outputs OD and ODB and the internal nodes DI and DBI are precharged to VDD. On the rising
edge of CK the tail turns on, the input pair compares D (OUT of lesca_div16) with DB
(OUTB), and the cross-coupled pair regenerates. The side with the higher input discharges
first, so OD falls when D is high at the sampling instant. OD and ODB each drive one
inverter, and the inverters set or reset a NOR latch. Q high (pd_early) means that the
feedback edge came before the reference edge. The latch holds the decision through the
precharge half of the cycle, and the logic captures Q on the falling edge of clk_ref.

Two details differ from the textbook sampler. D and DB are full-swing CMOS edges, so one
input device is fully off soon after the edge. XM11 and XM12, gated by CK, give both sides
a path to the tail, so a decision that starts late can still complete. The inverters
between the sampler and the latch keep the sampler load independent of the latch state,
which would otherwise give several ps of hysteresis. Both are described in the failure
notes.

2. Ports
========

The ports are listed below in netlist order.

.. table:: Ports of lesca_bbpd

   ====  ===  ==============================================================
   Port  Dir  Function
   ====  ===  ==============================================================
   CK    in   clk_ref from lesca_refbuf, samples on the rising edge
   D     in   Feedback clock, OUT of lesca_div16
   DB    in   Complement of the feedback clock, OUTB of lesca_div16
   Q     out  pd_early, high when D led CK
   QB    out  Complement of Q
   VDD   pwr  Supply
   VSS   pwr  Ground
   ====  ===  ==============================================================

3. Sizes
========

Every device is at L 0.13 um, for speed. The widths are listed below.

.. table:: Devices of lesca_bbpd

   ============  ============  ======  =============================================
   Device        Type          W (um)  Function
   ============  ============  ======  =============================================
   XM0           sg13_lv_nmos  4       Tail, switched by CK
   XM1, XM2      sg13_lv_nmos  2       Input pair
   XM11, XM12    sg13_lv_nmos  0.5     Tail paths that do not depend on the inputs
   XM3, XM4      sg13_lv_nmos  1.5     Regenerative pair
   XM5, XM6      sg13_lv_pmos  1.5     Regenerative pair
   XM7 to XM10   sg13_lv_pmos  0.5     Precharge of OD, ODB, DI and DBI
   XI1 to XI4    lv MOS        1, 0.5  Isolation inverters
   XL1 to XL8    lv MOS        3, 1    NOR latch, 3 um PMOS in series, 1 um NMOS
   ============  ============  ======  =============================================

The block holds 25 transistors, with estimated wire loads of 1 fF on OD and ODB and 5 fF
on Q and QB.

4. Results
==========

The bbpd bench feeds the reference from a 50 ohm source with a 100 ps ramp through
lesca_refbuf, with 20 fF for the clock input of the logic on clk_ref. D and DB come from
lesca_div16 itself, clocked by a 1.6 GHz strobe and released from reset, so they have
that block's edges and skew. Q and QB carry 2 fF each. The reference edge is moved in
time while the divider stays fixed.

The balance point is the offset t_ck - t_d at which the detector decides early and late
equally often, where t_ck and t_d are the rising crossings of CK and D at VDD/2 at the
detector pins. It is positive when D must lead CK. It is found by bisection over 20 runs
from a bracket of plus and minus 100 ps around the D edge, which closes to 0.76 fs. The
decision time is from CK at VDD/2 to Q or QB at VDD/2, for a reference edge moved the
given error away from the balance point in each direction. Each run starts with the latch
holding the opposite decision, so the output switches, and the table gives the slower of
the two directions. Every figure is from the schematic and holds no device noise.

.. table:: Detector results (signoff sim signoff/lesca.toml bbpd --corner CORNER, schematic)

   ===============================  =======  =======  =======
   Figure                           typ      slow     fast
   ===============================  =======  =======  =======
   Balance point (ps, D leads)      2.85     1.88     2.45
   Decision time at 10 ps (ps)      286      417      201
   Decision time at 1 ps (ps)       362      530      251
   Decision time at 0.01 ps (ps)    538      787      371
   ===============================  =======  =======  =======

The decision settles well inside the half period before the logic captures Q on the
falling edge of clk_ref. Mismatch and device noise are not simulated, so the detector's
random offset and its noise are not given here.

The bbpd bench was run at the slow-cold and fast-hot crossings of
crossings/lesca_crossings.toml. At slow process, 1.14 V and -40 C it stopped in its
bisection, because one run at the balance point made no full decision within its window
(Q 0.609 V, QB 0.037 V). The decision time there is not measured, while the logic captures
Q about 5 ns later. The bench has since run at all four crossings, and its figures at
fast_hot_low, typ_wcs and typ_bcs are given in the crossings datasheet section (decision
times of 460 to 538 ps for a 0.01 ps input).
