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

The bbpd bench feeds the reference from a 50 ohm source with 100 ps ramps through
lesca_refbuf, with 20 fF for the clock input of the logic on clk_ref. The reference rises
and falls 5 ns later, as a 100 MHz clock does. D and DB come from lesca_div16 itself,
clocked by a 1.6 GHz strobe and released from reset, so they have that block's edges and
skew. Q and QB carry 2 fF each. The reference edge is moved in time while the divider stays
fixed.

Every run is judged where the logic captures Q, at the falling edge of CK at VDD/2. The
decision is full when the winning output is above 0.9 VDD and the other below 0.1 VDD, and
the sampler outputs OD and ODB must hold the same decision as CK starts to fall. A run with
no full decision there stops the bench, which then prints no figure.

The balance point is the offset t_ck - t_d at which the detector decides early and late
equally often, where t_ck and t_d are the rising crossings of CK and D at VDD/2 at the
detector pins. It is positive when D must lead CK. It is found by bisection over 20 runs
from a bracket of plus and minus 100 ps around the D edge, which closes to 0.76 fs. Each
bisection run may take until the fall of CK and stops 300 ps after the sampler fires, and its
decision counts only where the latch and the sampler both hold it within 10% of their rails.
The stop saves about a third of the bench's CPU (101 s against 147 s at typ, bbpd bench on
the code of commit 0c6454f) and leaves the balance point and decision times as
they were.

The decision time is taken for a reference edge moved the given input away from the balance
point in each direction, from CK at VDD/2 to the winning output at VDD/2, and to the full
level from which both outputs stay within 10% of their rails until the capture. Each run
starts with the latch holding the opposite decision, so the outputs switch, and the table
gives the slower of the two directions. The capture is the time from the rise to the fall
of CK at VDD/2. The model takes the decision time at VDD/2.

The results are given below for the three sign-off corners and for slow process at 1.14 V
and -40 C (slow_cold), where the sampler is slowest. Every figure is from the schematic and
holds no device noise.

.. table:: Detector results (signoff sim, bench bbpd, schematic, commit 2ac73b4)

   ======================================  =======  =======  =======  =========
   Figure                                  typ      slow     fast     slow_cold
   ======================================  =======  =======  =======  =========
   Balance point (ps, D leads)             2.85     1.88     2.45     1.12
   Decision to VDD/2 at 10 ps (ps)         286      417      201      443
   Decision to VDD/2 at 1 ps (ps)          362      530      251      641
   Decision to VDD/2 at 0.01 ps (ps)       538      787      371      1087
   Decision to full level at 10 ps (ps)    338      489      238      505
   Decision to full level at 1 ps (ps)     414      602      288      704
   Decision to full level at 0.01 ps (ps)  590      859      408      1149
   Capture (ps)                            5004.5   5003.3   5001.0   5005.2
   ======================================  =======  =======  =======  =========

The bbpd_decision row holds the full-level decision of a 0.01 ps input within 5000 ps at
every corner, and the crossings configuration judges it at the crossings as well. The
slowest case is slow_cold, where the decision leaves 3.85 ns of the capture. The time
constant of regeneration, taken from the 1 and 0.01 ps decisions, is 38, 56 and 26 ps at
typ, slow and fast and 97 ps at slow_cold. The sampler is slow there because OD and ODB rest
near 0.56 V, where both devices of each cross-coupled inverter are close to threshold. The
figure is taken to the falling edge itself, so the setup time of the capture flop in the
logic is not subtracted. Mismatch and device noise are not simulated, so the detector's
random offset and its noise are not given here.

The bench was also run at the four crossings of crossings/lesca_crossings.toml, and its
figures there are given in the crossings datasheet section. The fast-hot crossing at 1.14 V
gives 508.6 ps to the full level for a 0.01 ps input, and the two typical crossings give the
figures of the typical corner.
