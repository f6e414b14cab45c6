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

The figures below were made on 2026-12-25 by the ``signoff sim`` commands of ``make
crossings``, one run of each bench at each corner, on the circuit as repaired after the review
of the signed-off design. The reference is its extraction from the drawn layout, except in
ref_branches and ref_loops, which probe and open the schematic of the reference core because
the flat extraction keeps neither device names nor the loops' break points. The ramp,
comparator and mux are schematics with estimated wire loads, and power_down runs the whole
macro. The columns are, in order, ref_startup (settling from enable and vref), ref_tempco (box
method over -40 to 85 C at the corner's process and supply), ref_branches (the least branch and
the divider), ref_loops (the four loops), ground_crossing (release to the ground crossing, the
comparator's offset and delay at ground, and the ramp's span in clocks) and power_down.

No block stopped working and no figure missed the limit of its row at any crossing where the
run completed. The temperature coefficient is largest fast and hot at 1.08 V (46 ppm/C against
150), the least branch is 255 nA in the same crossing, and the ramp spans 339 to 473 counts
against 256 to 560. The comparator's delay stays between 112 and 140 ns. The largest
powered-down vdda current is 12.5 nA, fast and hot at 1.08 V. The power_down run at slow_cold
stopped with 'timestep too small' in the npn13G2 37.5 ns into the supply ramp, with the
reference at zero current and cold; it is listed as stopped in the table and is a miss of this
record, not of a row, since the powered-down rows bind at fast_hot. The timestep stalls of the
npn13G2 at -40 C, met in the first pass of these runs, are in SOPRA design failures, section
1.13.

.. include:: crossings_table.rst

3. Smallest branch under mismatch
=================================

Every branch of the reference must carry at least 200 nA, and the spread of the smallest branch
under mismatch is widest at -40 C. ``make crossings`` therefore also runs ref_branches with 30
fixed mismatch samples at each of the four crossings at -40 C: slow_cold, fast_cold_wcs,
slow_fast_cold and fast_slow_cold. As in section 2, ref_branches probes the schematic of the
reference core. At slow_cold, the sign-off configuration judges the same figure in three rows:
every sample at least 200 nA, the mean minus three sigma at least 200 nA, and the sigma, which
is printed.

The following table gives, for each crossing, the samples that gave a value out of 30, the
least smallest branch with the branch that carried it and its sample number, the mean and the
sigma of the smallest branch over the samples, and the mean minus three sigma. Its last column
lists every sample whose smallest branch is under 200 nA, with its current and the branch that
carried it; the reason for each such branch is given after the table.

.. include:: crossings_branches.rst

The runs were made on 2026-12-25 by the ``signoff sim`` commands of ``make crossings``, on the
reference as repaired after the review of the signed-off circuit. No sample of any crossing
carries a smallest branch under 200 nA. The closest is 200.5 nA at fast_cold_wcs (ff, 1.08 V,
-40 C, passives at wcs), in the input side of the second PTAT follower, whose share of its tail
follows the mismatch of that follower's pair and mirror. The mean minus three sigma is under
200 nA at fast_cold_wcs (182.9 nA) and at fast_slow_cold (198.5 nA), where that branch spreads
by about 10%. At slow_cold, where the project binds it, it is 269.3 nA.
