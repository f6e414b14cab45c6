.. ---------------------------------------------------------------------------
.. crossings.rst  -  block benches at the crossing corners
.. ---------------------------------------------------------------------------

=========================
SOPRA crossing corners
=========================

1. Corners
==========

The three sign-off corners put process, supply and temperature at the same extreme. The
specification's ranges also allow crossings, and each block's shortest bench was run once at
each of them, outside CI. The crossings are defined in ``sweeps/crossings.toml`` and run by
``make crossings``. They are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - Resistors, MIM, npn13G2
     - Why
   * - slow_cold
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - slow and cold (the sign-off corner itself)
   * - fast_hot_low
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - fast and hot at low supply
   * - fast_cold_wcs
     - ff
     - 1.08 V
     - -40 C
     - wcs
     - passives against transistors
   * - slow_hot_bcs
     - ss
     - 1.08 V
     - 85 C
     - bcs
     - passives against transistors
   * - slow_fast_cold
     - sf
     - 1.08 V
     - -40 C
     - typical
     - unequal NMOS and PMOS
   * - fast_slow_cold
     - fs
     - 1.08 V
     - -40 C
     - typical
     - unequal NMOS and PMOS

2. Results
==========

RESULTS_TEXT

.. include:: crossings_table.rst
