.. ==========================================================================
.. flow-clock-tree-power.rst  clock tree of buf_16 in the logic's flow
.. ==========================================================================

=====================================
Clock tree of buf_16 in the logic flow
=====================================

1. Symptom
==========

The first run of ``make flow`` routed lesca_ctrl with no violation and positive slack at
both corners, but the logic drew 9.21 mW at typical from the routed netlist (activity 0.1 of
the clock), against 4.68 mW from the synthesised netlist. The clock tree took 4.35 mW of it.

2. Cause
========

The tree builder was given no buffer list, and took the kit's largest buffer, sg13g2_buf_16,
for the root, the tree and all 127 leaves, 200 in all with the hold buffers. Given the list
buf_2, buf_4 and buf_8 alone, it took buf_8 everywhere. Each leaf drives at most 8 flop clock
pins, for which buf_2 is enough at 10 ns.

3. Fix
======

``flow/config.mk`` names the root (buf_8), tree (buf_4) and leaf (buf_2) buffers through
CTS_ARGS. The tree keeps its 190 buffers and 6 to 7 levels, its power falls to 1.66 mW, and
the logic to 6.48 mW. Slack stays positive: +0.714 and +0.114 ns of setup and hold at slow,
+1.850 and +0.054 ns at fast, against +0.943, +0.159, +1.848 and +0.057 ns with the buf_16
tree (flow bench, both flows run on the working tree of commit 7c65499).

4. Status
=========

The logic stays above its 4.0 mW share of the power budget, since the 709 flops take 3.97
mW at their clock pins (pending logic_power_share). Clock gating of the register file and
the lock detector would cut that, and is not made.
