.. ==========================================================================
.. div2-node-case.rst  clock coupling shorted by a node name
.. ==========================================================================

======================================
Clock coupling shorted by a node name
======================================

1. Symptom
==========

The first lesca_div2 drew 25 uA of DC current from the clock source and its latches never
switched. The clock pair gates sat at VDD.

2. Cause
========

The AC-coupled clock nodes inside the subcircuit were named ``ckp`` and ``ckn``. ngspice
does not distinguish case in node names, so they were the ports ``CKP`` and ``CKN``, and the
coupling capacitors were shorted.

3. Fix
======

The internal clock nodes are named ``clkp`` and ``clkn``. No internal node of lesca_div2 or
lesca_cml2cmos now matches a port name in any case.
