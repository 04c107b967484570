.. ==========================================================================
.. settle-detector-drive.rst  ideal drive of the detector in the settling run
.. ==========================================================================

=========================================
Ideal drive of D and DB moves the balance
=========================================

1. Symptom
==========

The first cut of the fitted divider drove D and DB of lesca_bbpd from ideal voltage
sources shaped to the measured OUT rise time and OUT to OUTB skew. The settling run at
typical then settled several ps from the detector balance point. A replay of the exact
transistor OUT and OUTB waveforms from ideal sources gave a one-decision balance point of
-6.61 ps (t_fb - t_ck), against -2.82 ps with lesca_div2, lesca_cml2cmos and lesca_div16 on
transistors (standalone runs, typical, schematic, 2 fF on each state output).

2. Cause
========

The StrongARM sampler kicks charge back into D and DB when its tail turns on. In the
transistor loop the output inverters of lesca_div16 have a finite output resistance, so
the kick moves D and DB at the decision. An ideal source holds them, which shifts the
decision by 3.8 ps.

3. Fix
======

The fitted block now models O7 and S7, the inputs of the two output inverters of
lesca_div16, and those inverters stay on transistors with the block's 5 fF wire loads.
The one-decision balance point with the fitted divider is -2.63 ps, 0.2 ps from the
transistor divider, and +5.74 ps against +5.81 ps with the state outputs unloaded as in
lesca_pll. ``model_balance`` measures it in every bench run, so a fit that no
longer drives the detector correctly shows as a difference from the transistor figure.
