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

The runs were made on 2026-12-25. In the first pass both fractions ran at once beside other
work, and nine of the twenty conversions passed signoff's limit of 30 minutes a run unfinished.
Those nine decks, as signoff had written them with their seeds, were run again by ngspice in
their own folders, and their results are in the table with the others. ``make mismatch`` now
runs one fraction at a time.

Every code lies within 1.5 LSB of the ideal. At 10% of the reference (ideal 25.6) the codes
are 25 and 26, errors of -0.6 to +0.4 LSB, and at 90% (ideal 230.4) they are 230 and 231,
errors of -0.4 to +0.6 LSB. The ramp's span ranges from 304 to 410 counts over the seeds, and
the calibration takes it out. No code was mended or listed.

.. include:: mismatch_table.rst
