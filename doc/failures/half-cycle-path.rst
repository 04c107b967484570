.. ==========================================================================
.. half-cycle-path.rst  detector capture path longer than half a cycle
.. ==========================================================================

==============================================
Detector capture path longer than half a cycle
==============================================

1. Symptom
==========

OpenSTA on the synthesised lesca_ctrl against the kit's slow library (1.08 V, 125 C) at
100 MHz reported a setup slack of -8.5 ns. The worst path started at the falling-edge flop
that captures pd_early and ended at the fine-code flops.

2. Cause
========

The captured decision has half a cycle, 5 ns, before the next rising edge. It fed the
integral update, then y, then the modulator sum, the clamp and the 64 comparators of the
thermometer code, three adders in series. Once that was split, the full-cycle path still
carried the gear select and the barrel shift for Ki ahead of the same adders (-6.5 ns).

3. Fix
======

The filter and the modulator compute the results for an early and a late decision from
rising-edge state, and the captured decision only drives the final multiplexers. The lock
detector keeps early minus late as one signed count and checks both outcomes ahead of time.
The active Kp, Ki and Kp + Ki are held in flops, so y = clamp(I +- (Kp + Ki)) takes one
adder, which is exact because Kp and Ki share a sign. The modulator adds the residue to the
fraction alone and increments the integer part with its carry. The same check then gave
+0.33 ns on full-cycle paths and +0.91 ns on the half-cycle paths, with an ideal clock and
no wire load. The flow's own timing at both corners with the 5% derate is still to be run.
