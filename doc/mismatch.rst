.. ---------------------------------------------------------------------------
.. mismatch.rst  -  whole conversion under mismatch, fixed seeds
.. ---------------------------------------------------------------------------

==========================
SOPRA conversion mismatch
==========================

1. Runs
=======

The whole conversion was run with 10 fixed mismatch seeds (1 to 10) at the typical corner,
at 10% and at 90% of the reference, outside CI. Each run is the conversion bench with the
controller under d_cosim (Icarus), the reference as extracted from its layout and the other
cells as schematics. ``make mismatch`` makes the runs and the table.

2. Results
==========

RESULTS_TEXT

.. include:: mismatch_table.rst
