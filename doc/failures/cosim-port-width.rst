.. ==========================================================================
.. cosim-port-width.rst  d_cosim shim and wide port vectors
.. ==========================================================================

=====================================
d_cosim shim and wide port vectors
=====================================

1. Symptom
==========

``ngspice vlnggen`` could not build the wrapper lesca_loop_cosim, whose ports are one
33-bit input and one 80-bit output. The compile of the installed ``verilator_shim.cpp``
stopped with "macro VL_DATA passed 5 arguments, but takes just 4" on the output vector.

2. Cause
========

The installed shim handles Verilator ports of up to 64 bits only. Wider ports are declared
with an extra word count, which its macro does not take. It also sets and reads bits with
``1 << bit`` on an int, so any bit above 31 of a 64-bit port would be written into the
wrong bit (din[32], the warm-start flag, would have landed on clk_ref).

3. Fix
======

The project carries its own shim, ``benches/cosim/verilator_shim.cpp``, written for ports
of any width, with 64-bit masks for scalar words and word access for wide vectors. Each
instance keeps its own model and output history. ``make cosim`` copies it beside the
installed ngspice headers in ``build/cosim/shim`` and puts that folder first on ngspice's
sourcepath, so vlnggen compiles it in place of the installed one. The bit order of the
d_cosim lists is unchanged, most significant bit first.

A deck with two d_cosim instances still crashes inside ngspice 45 (segmentation fault
after "Duplicate value 1 in cm_irreversible()"), also when the two instances load separate
copies of the library. The smoke deck therefore holds one instance.
