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
controller under d_cosim (Icarus), the reference, the comparator and the ramp as extracted
from their layouts, and the mux and the step register as schematics. ``make mismatch`` makes
the runs and the table, one fraction at a time.

2. Results
==========

The runs were made on 2026-12-26 by ``make mismatch`` at commit c1d5243, and every run
completed. Every code lies within 1.5 LSB of the ideal. At 10% of the reference (ideal 25.6)
the codes are 25 and 26, errors of -0.6 to +0.4 LSB, and at 90% (ideal 230.4) they are 230 and
231, errors of -0.4 to +0.6 LSB. The ramp's span ranges from 369 to 411.5 counts over the
seeds, and the calibration takes it out. No code was mended or listed.

.. include:: mismatch_table.rst
