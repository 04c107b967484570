.. ==========================================================================
.. extraction-split-fingers.rst  extracted fingers as separate devices
.. ==========================================================================

=======================================
Extracted fingers as separate devices
=======================================

1. Symptom
==========

The start-up bench at typ on the extracted lesca_dco_core had not finished after
eleven minutes, against 263 CPU s on the schematic.

2. Cause
========

Magic writes every finger of a drawn MOS as its own instance, so the core had 470 MOS
instances in place of 55: twelve for each of the 33 bank switches and 64 for the pair.
Each carries the full cost of the kit's PSP model.

3. Fix
======

``make extract`` runs Magic through ``signoff extract`` and then
``tools/merge_fingers.py``, which merges fingers of one model, length and finger width
that share gate, bulk and both diffusion nets into one device with ng fingers, the summed
width, and the drain and source areas summed over the net each lands on. The merged
netlist is the one that both configurations simulate (key extracted). Its capacitors are
Magic's, unchanged. The two start-up decks, run side by side, took 303.8 CPU s on the
merged extraction and 311.5 CPU s on the schematic.
