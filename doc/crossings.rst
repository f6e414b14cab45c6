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

The figures below were made on 2026-12-26 by the ``signoff sim`` commands of ``make
crossings`` at commit 964090b, one run of each bench at each corner, with the reference, the
comparator and the ramp as extracted from their drawn layouts. power_down stopped at slow_cold
in that pass (SOPRA design failures, section 10.1); its column comes from the same commands
run again at every crossing with the mended bench of commit b9db419. ref_branches probes the
schematic of the reference core, because the flat extraction keeps no device names, and
ref_loops opens each loop in a copy of the reference's extraction. The mux and the step register
are schematics with estimated wire loads, and power_down runs the whole macro. The columns are,
in order, ref_startup (settling from enable and vref), ref_tempco (box method over -40 to 85 C
at the corner's process and supply), ref_branches (the least branch and the divider), ref_loops
(the four loops), ground_crossing (release to the ground crossing and the ramp's span in
clocks), comp_delay (the comparator's offset and delay at ground) and power_down.

No block stopped working, and at no crossing did a figure miss the limit of its row, except
the whole macro's sleep current at fast_hot_low (146.9 nA against 50 nA). It misses there as at
fast_hot, where it is on the pending list, since the logic's leakage on vddd sets it. The
temperature coefficient is largest fast and hot at 1.08 V (54.4 ppm/C against 150), the least
branch is 251.6 nA in the same crossing, and the ramp spans 338.1 to 478.2 counts against 256 to
560. The loops keep 74.36 to 97.05 degrees of phase margin on the extraction. The drawn
comparator's delay at ground stays between 97.0 and 121.7 ns and its offset between 28.1 and
42.6 mV. The reference settles within 3.9 to 5.7 us, far inside 25 us. The largest
powered-down vdda current is 12.95 nA, fast and hot at 1.08 V. The timestep stalls of the
npn13G2 at -40 C, met in the first pass of an earlier record, are in SOPRA design failures,
section 1.13.

.. include:: crossings_table.rst

3. Smallest branch under mismatch
=================================

Every branch of the reference must carry at least 200 nA, and the spread of the smallest branch
under mismatch is widest at -40 C and in the fast crossings. ``make crossings`` therefore also
runs ref_branches with 30 fixed mismatch samples at each of the four crossings at -40 C
(slow_cold, fast_cold_wcs, slow_fast_cold and fast_slow_cold) and at fast_hot_low. As in
section 2, ref_branches probes the schematic of the reference core. At fast_cold_wcs,
fast_slow_cold and fast_hot_low, the crossing configuration judges the figure in two rows,
every sample at least 200 nA and the mean minus three sigma at least 200 nA. The sign-off
configuration judges it at fast_hot, the CI corner where its mean less three sigma is least, in
the same two rows and a third that prints the sigma.

The following table gives, for each crossing, the samples that gave a value out of 30, the
least smallest branch with the branch that carried it and its sample number, the mean and the
sigma of the smallest branch over the samples, and the mean minus three sigma. Its last column
lists every sample whose smallest branch is under 200 nA, with its current and the branch that
carried it.

.. include:: crossings_branches.rst

The runs were made on 2026-12-26 by the ``signoff sim`` commands of ``make crossings`` at
commit 964090b. No sample of any crossing carries a smallest branch under 200 nA, and the mean
minus three sigma is at least 219.5 nA everywhere. The closest sample is 231.3 nA at
fast_hot_low (ff, 1.08 V, 85 C, passives at bcs), in the input side of the PTAT generator
(raise_in), and the least mean minus three sigma is 219.5 nA in the same crossing, with
221.0 nA at fast_cold_wcs. The smallest branch spreads by 4.1% to 5.5% of its mean at the fast
crossings. At commit 0fc4f54, before the mirror units were enlarged, it spread by 10.6% at
fast_cold_wcs and 10.0% at fast_slow_cold, where its mean minus three sigma was 182.9 and
198.5 nA.
