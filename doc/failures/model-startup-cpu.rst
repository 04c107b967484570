.. ==========================================================================
.. model-startup-cpu.rst  DCO start-up run over its CPU share
.. ==========================================================================

=================================
DCO start-up run over its budget
=================================

1. Symptom
==========

The first start-up run of the model bench raised DCO_EN on lesca_pll at fixed codes and
ran 80 ns, so that the swing of the last tenth could serve as the final swing, as in the
startup bench. It took 177 CPU seconds at typ, half of the bench's 6 CPU minutes, and the
swing was still growing (0.825 V at 80 ns).

2. Cause
========

Each time point of lesca_pll costs about 17 ms of CPU, and the run needs about 10,000 of
them. The tank rings at well under 1 mV for the first 25 ns while the tail current comes
up, and the truncation control still takes steps of 12 to 25 ps there.

3. Fix
======

The run stops once OUTP swings 35% of a reference differential swing above VDD, and the
start-up time is taken to half of that swing. The reference is the swing over the last ns
of the bench's own fixed-code run at the same band, 6 ns after its .ic kick. The run takes 66 CPU seconds at typ and gives 36.1 ns,
against 50.4 ns to 90% of the swing at 80 ns in the long run. The model only needs the
start to fall inside the sequencer's 0.3 us DCO wait.
