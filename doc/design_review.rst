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

2. Second reading of the plan
=============================

A second reading of the plan's controller sequence and start-up kick found two more cases.
Neither failed on the circuit as built, but both fixes were taken as margin, and each case
stays as a row of the project's own configuration at the three corners.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - With a fast ramp and an input at 96% of the reference, the mux step to the reference
       leaves about 11 mV of overdrive. The comparator can then still be high when two clocks
       of blanking end, so the reference stamp is copied and the code reads 255 instead of
       about 246. An input near 4% reads 0 in the same way.
     - Misses error_90 near the range ends, if the comparator is slow
     - After blanking the controller keeps watching a comparator that is still high. A fall
       arms it, and the next rise is stamped. The previous stamp is copied only after 16
       clocks without a fall. The comparator of this circuit falls within the blanking, so a
       controller with the plan's copy at once gave the same codes at 4% and 96% at fast_hot
       and slow_cold (errors of -0.24 and +0.24 LSB, from one signoff sim of the conversion bench on the
       schematic, outside CI).
     - range_ends (fraction 0.04 and 0.96 at the three corners)
   * - 9
     - A restart one or two clocks after a conversion drops `en` for only 125 to 250 ns. The
       gate lines reach their rails, but the kick's timing node may not have recovered, so
       the next rising edge of `en` gives a short kick or none and the core can stay at zero
       current. The ramp never starts and the conversion overflows.
     - Blocks the design, if the kick re-arms slowly
     - The kick's timer is emptied by a minimum-length NMOS while `en` is low, so it re-arms
       within a few nanoseconds. With `en` low for only 125 ns the reference restarted in
       1.47 to 1.52 us at the three corners (one signoff sim of ref_startup with a shortened
       off time on the schematic, outside CI). The controller also holds `en` low for at least 32 clocks (4 us) after
       each conversion and after reset.
     - ref_restart (ref_startup re-enabled exactly 4 us after power-down, three corners)
