.. ---------------------------------------------------------------------------
.. design_review.rst  -  findings against the SOPRA plan and their cover
.. ---------------------------------------------------------------------------

=====================
SOPRA design review
=====================

1. Findings
===========

The plan was read against the specification before any design work, by working concrete
cases through it by hand from the kit's model cards. The table lists each fault that could be
shown, with its failing case, its severity, the fix taken and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow_cold a ramp of 545 counts puts the reference crossing near 1,150 half periods,
       past an overflow at 1,023, and 90% reads 255.
     - Blocks the design
     - Overflow at 1,400 half periods with 11-bit stamps.
     - error_90 and ramp_counts at slow_cold; controller bench not built yet
   * - 2
     - At fraction 0 the comparator is still high after blanking and the input stamp lands
       3 to 5 half periods after n0 (code 2). At fraction 1.1 the code is 253 or 254.
     - Misses function_typical
     - A comparator still high after blanking copies the previous stamp. The zone within
       about 2 LSB of ground reads 0.
     - function_typical at 0.0 and 1.1
   * - 3
     - The divider's current is set by VGS = VBE/3, not by a mirror, so sized for 200 nA at
       slow_cold it carries far more at typical.
     - Misses active_current and off_current
     - Divider current measured at the three corners before other sizing, two PTAT stages,
       ramp and comparator powered only from 2 us before release, series PMOS switch.
     - ref_branches at the three corners; active_current; off_current
   * - 4
     - A kick that grounds the PMOS gate line runs every PMOS of the core at full VSG and adds
       1.3 to 6.5 uA to the average supply current.
     - Misses active_current
     - Bounded sink of about 2 uA through a long-L device for about 1 us.
     - active_current; ref_startup; the planted kick fault
   * - 5
     - The zero-slope output of the reference is near 0.36 V, not 0.4 V, so a ramp sized for
       0.4 V spans too few counts at fast_hot.
     - Misses ramp_counts
     - Ramp sized for 400 counts at 0.36 V, current reference slope near zero.
     - ramp_counts at the three corners
   * - 6
     - Branches of 200 nA at typical fall to about 154 nA at the weak corner, and a 2:1 mirror
       inside the PTAT pair leaves 133 nA on its small side.
     - Misses a stated requirement
     - Every branch at least 200 nA at its weakest corner, PTAT ratio in the pair widths and
       1:1 mirrors.
     - branch_floor (ref_branches) at the three corners
   * - 7
     - With its gates at 0 V the comparator's input pair has almost no VSD, so its delay at
       the ground crossing differs from that at 0.36 V and 10% is not corrected.
     - Risk to error_10
     - Long, narrow input pair and wide NMOS load.
     - ground_crossing (30 samples); error_10; delays printed by ground_crossing
