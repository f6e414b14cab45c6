.. ---------------------------------------------------------------------------
.. design_review.rst  -  findings against the SOPRA plan and their cover
.. ---------------------------------------------------------------------------

=====================
SOPRA design review
=====================

1. Findings
===========

The plan was read against the specification before any design work, by working concrete
cases through it with figures worked from the kit's model cards, without simulation. The table lists each fault that could be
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

3. Review of the first circuit
==============================

A reading of the first circuit against the kit's stated model ranges, its benches and its
codes at the ends of the input range found four cases. Each is listed with its fix and the run
that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - MR (13 um), the kick's sink (24 um) and the comparator's delay PMOS (16 um) were longer
       than the 10 um for which the kit states its lv MOS model, so their corner and mismatch
       figures were extrapolations.
     - Figures not trustworthy
     - Each is a series stack of devices of at most 10 um. MR and MB were sized again for the
       branch floor under mismatch (doc/failures.rst, sections 1.10 to 1.12).
     - ref_startup, ref_tempco, ref_branches and ground_crossing at typical, then every row at
       the three corners and the mismatch rows
   * - 11
     - The loop bench held ``en`` from an ideal DC source, where every other bench feeds it
       through a source impedance.
     - Bench fault
     - ``en`` is fed through 1 kOhm.
     - ref_loops
   * - 12
     - At 0.8% of the reference (ideal code 2.05) every corner read 0, and at 99% (ideal 253.4)
       every corner read 255, on the schematic. About 3.5 clocks passed between a crossing and
       the mux step, 2 to 3 LSB of ramp, and the previous stamp was copied for a level that had
       already been passed. Codes 1, 2 and 254 could not be reached.
     - Misses a stated requirement
     - The comparator steps the mux itself through a step register in the macro (section 4).
     - range_limits (0.8% and 99% at the three corners), range_ends, function_typical
   * - 13
     - This document and the failure notes said that figures were found "by hand", where they
       were worked from the kit's model cards.
     - Wording
     - Restated as what was done.
     - None needed

4. Review of the asynchronous mux step
======================================

The change to the conversion sequence of finding 12 was read before it was built, against the
specification and the changed design alone. The reading worked the ends of the input range,
the three corners, the comparator's recovery after a step, the forced step, reset in mid-ramp
and the synchronisers through by arithmetic, without simulation. It found six faults, all
fixed in the sequence as built or covered by a run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - The blind zone is the ramp's travel during the comparator's delay. At 315 counts and
       180 ns it is 1.17 LSB, not the 0.7 to 1 LSB first stated, and code 1 is lost wherever the
       delay exceeds 0.73 ns for each count of the ramp.
     - Margin
     - The delay is measured at every corner (ground_crossing prints it) and lies within that
       bound with the counts measured. The comparator's recovery widens the zone further
       (finding 15), so code 1 was sought by conversions at fast_hot, the fewest counts: 0.4%
       and 0.55% read 0, 0.62% reads 1 and 0.8% reads 2; 99.2% reads 254. At typical and
       slow_cold 0.55% reads 1. These are single signoff sim runs of the conversion bench,
       outside CI. The three runs that read 1 were made again on 2026-12-25 with the reference
       extracted from its layout and gave code 1 again (errors -0.59, -0.41 and -0.41 LSB).
     - ground_crossing, ground_crossing_mismatch; range_limits at the three corners
   * - 15
     - Next to a level the comparator has not recovered from the step when the ramp crosses
       the new level, so the stamp comes early. A linear model of the comparator gave up to
       -1.62 LSB at 0.63% at 315 counts.
     - Risk
     - The ends are characterised at transistor level at each corner, and the model is to
       carry the same behaviour.
     - range_limits at 0.8% and 99% at the three corners
   * - 16
     - A rule of "still high since the step, never a fall" can hang: a short low pulse that the
       synchroniser sees but the step register misses leaves the state unchanged with comp
       high, and the ramp runs to overflow (code 255 for an input of code 1).
     - Risk
     - The copy and the forced step follow 16 clocks of synchronised comp high with the step
       state unchanged, whatever came before.
     - Controller bench, not built yet
   * - 17
     - Two steps inside one half period (00 to 11, or 01 to 10) were not in the step list, so
       stamps of the previous conversion could be used.
     - Risk
     - The step state is decoded as a position from 0 to 3, every stamp passed over takes the
       same stamp, stamps are cleared at each conversion, and a backward move ends with the
       error flag.
     - Controller bench, not built yet
   * - 18
     - The span in half periods (630 to 932) read against the limit of 256 to 560 counts would
       fail.
     - Risk
     - One count is one 125 ns clock; the bench prints (n2 - n0) / 2.
     - ramp_counts at the three corners
   * - 19
     - A dead reference with a 0 V input gives n2 = n1 = n0 and a division of zero by zero,
       with a plausible code and no flag.
     - Margin
     - A span under 128 half periods (64 counts) ends with the error flag (``overflow``) and
       code 255. The floor lies far below the span of any working part, so a part whose span
       falls under the specification's 256 counts by mismatch still converts.
     - Controller bench: reference at 0.05 V (span under the floor, overflow) and 0.08 V (over
       it), and spans of 480 and 1,200 half periods at the three corners, which convert

Checked without a fault: the Johnson sequence and its decode, break-before-make, release and
the end of the ramp, the forced step against a real edge, metastability of the step
synchronisers, the overflow margin, reset in mid-ramp, the codes at 0%, 0.4%, 1.2%, 50%, 98%,
99.7%, 100% and 110%, the time from start to valid (92 us at 466 counts, 109 us at the
specification's 560 counts) and the error budget at 90% (0.91 LSB of quantisation and
rounding at the fewest counts).

5. Review of the reference's core and divider
=============================================

The reference's core loop and divider were changed to hold vref against the supply (SOPRA
design failures, section 4.1). The change was read before it was built, against the
specification and a description of the changed design alone, by calculation from the kit's
model cards and by small operating-point, DC and AC runs of a circuit rebuilt from that
description. A second reading covered an addendum with the final sizes and a capacitor on the
npn node. The table lists the faults and risks found. The figures in the last column are from
signoff sim runs of the final design, with the reference extracted from its layout except in
ref_branches and ref_loops, which read its schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The temperature coefficient at typical had no figure: the run at -40 C stopped with
       'timestep too small' in the npn13G2, which the description put down to self-heating,
       where the model's thermal resistance gives microkelvins at 0.2 uW.
     - Misses a stated requirement
     - The stall is numerical. The branch and tempco benches limit the time step to 5 ns,
       and every run completes (finding 27).
     - tc_ref and tc_ref_typical at the three corners, tc_ref_mismatch with 30 samples
   * - 21
     - The tempco figures at slow_cold and fast_hot could not be traced to the divider as
       described (8.8 um against 8 um devices shift the divider's slope by about 6 uV/K).
     - Risk
     - Every figure was taken again on the final netlist.
     - tc_ref at the three corners (extracted)
   * - 22
     - With xmn1 at W/L 10 and L = 2 um, VGS(xmn1) is about 35 mV (1.1 VT) at fast_hot, so the
       diode leaves saturation and MR's VDS follows xmn1's threshold instead of K.
     - Margin
     - xmn1 and xmn2 at a quarter of that W/L (10u/4u and 80u/4u, K = 8). VGS(xmn1) is 70 mV
       at fast_hot, 153 mV at typical and 244 mV at slow_cold (schematic operating point).
     - ref_branches at the three corners
   * - 23
     - The core current's lowest corner may move to fast and cold, about 10% above the floor.
     - Risk
     - The core carries 278 nA and the least branch 264 nA at ff, 1.08 V, -40 C (schematic).
     - ref_branches with 30 samples at the -40 C crossings in ``make crossings``
   * - 24
     - The ramp's span follows the core current, whose level moves by -5 to +29% against the
       previous design at the three corners.
     - Risk
     - The span is 343 to 419 counts over 30 samples at slow_cold and at fast_hot, inside 256 to
       560 (span_mismatch in the clean-clone run of commit d0f06b1, extracted reference).
     - ramp_counts, span_mismatch at slow_cold and fast_hot with 30 samples
   * - 25
     - Stability and start-up of the changed loops were not shown, and the gate of xmn2's
       cascode adds load to rgate.
     - Risk
     - Every loop is opened at the three corners, the generator around MR included.
     - ref_loops (four loops), ref_startup, ref_restart
   * - 26
     - The description gave MR's VDS as n*VT*ln K, where the body of xmn2 at vss makes it
       VT*ln K plus the triode and DIBL terms, and a VSG of 0.55 V at slow_cold, where the
       model gives 0.45 V.
     - Wording
     - Corrected in the device comments.
     - None needed
   * - 27
     - The capacitor first added on vbe against the solver stall neither removed the overshoot
       of vbe during the kick (0.687 V with and without it at typical) nor had another
       electrical reason, so its runs completing was a side effect.
     - Risk
     - The capacitor was dropped, and the 5 ns step limit carries the runs instead.
     - branch_floor_mismatch, branch_floor_3sigma and tc_ref_mismatch, whose runs all complete
   * - 28
     - The phase margins quoted were from an earlier size, and the generator loop around MR
       had none.
     - Misses a stated requirement
     - ref_loops opens all four loops on the final netlist.
     - ref_loops at the three corners

Checked without a fault: the headroom of xmn2, xmn2c and the npn's feed at slow_cold and
fast_hot (xmn2's VDS 0.12 V, six VT, at slow_cold), start-up from the zero state with no new
stable state from the cascode, the small-signal gain of the core loop (0.61 to 0.66), the pole
of the cascode's node (about 14 MHz), the mismatch of the K = 8 pair, the division ratio and its
temperature slope, power-down leakage, and the active current. Not checked in the reading: the
full netlist, mismatch at fast_hot, the sf and fs corners and the layout.

6. Review of the macro's power-down
===================================

The macro's own logic and two leaking devices of the reference were changed to bring the sleep
current, vdda and the macro's vddd with ``en`` low, under 50 nA at fast_hot. A PMOS header
removed vddd from the step register and the macro's output and enable buffers while ``en`` was
low, NMOS clamps held every line that left the switched rail low, the divider's switch became
longer and the kick's inverter got a stacked pull-down. The two reference devices are kept. The
switched rail was built and withdrawn, because conversions and the wake-up stopped in
simulation with it (SOPRA design failures, section 4.17). The change was read before it was
built, against the specification and a description of the changed design alone, by
calculation and by small transient and DC runs of the kit's cells and devices. No fault blocked
the change. The table lists what it found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 29
     - The divider's switch and the kick's stack are devices of the drawn reference, and the
       extracted figures of the description came from the signed-off netlist edited by text.
     - Risk
     - Both are drawn in the reference's layout, which is checked by DRC and LVS again, and
       every extracted figure is taken on the new extraction.
     - sopra_ref.toml (DRC, LVS, tc_ref_extracted); ref_startup, ref_restart, tc_ref_mismatch
   * - 30
     - Two short NMOS in series are weaker than the old 0.15 um by 1 um device near the armed
       inverter's switching point (56 nA against 773 nA at a gate of 0.4 V, typical), so the
       threshold moves up and the kick lasts 4% (fast_hot) to 24% (slow_cold) longer on the
       extraction, where the description said stronger.
     - Risk
     - The comments say so. The kick still starts the reference at every corner.
     - ref_startup, ref_restart at the three corners; the kick_gate_grounded fault
   * - 31
     - While on, the switched logic rail dips to about 1.02 V at ff, 1.08 V, 85 C during the
       comparator's slow edge, below the 1.08 V at which the kit characterises its slowest
       cells.
     - Margin
     - None needed: the switched rail was withdrawn (SOPRA design failures, section 4.17), and
       the logic runs from vddd as before.
     - conversion at the three corners, range_limits
   * - 32
     - The inrush at wake is 0.80 mA at ff, 1.32 V, -40 C for about 2 ns (1.3 pC), not the
       0.64 mA stated for fast_hot.
     - Margin
     - None needed: the switched rail was withdrawn.
     - None
   * - 33
     - The divider's switch at 2 um by 1 um drops 12.1 mV at ss, 1.08 V, 85 C at 1.32 uA,
       taken from the divider's headroom at the lowest supply.
     - Margin
     - Recorded; the divider's current and the reference hold at the crossings.
     - ref_branches and ref_startup at the crossings of ``make crossings``

Checked without a fault: the sleep sum recomputed from single-device leakages (about 30 nA),
the header's drop and the decoupling capacitor's need while the comparator's buffers sat on
the switched rail (230 mV without it), every boundary net while off, waking and on, the wake
and power-down at one clock edge, and the floating mux output while off. Not checked in the
reading: mismatch, the crossings at macro level and the layout of the switched rail.
7. Review of the reference's mirror units
=========================================

The smallest branch of the reference missed 200 nA at mean less three sigma at the fast
crossings. Mismatch runs on one group of devices at a time put most of its spread in the core:
the PMOS mirror units (xmp1 alone gave 5.6% of the 10.6%), the generator pair and MB, with the
mirrors under the PTAT pairs under 2% each (SOPRA design failures, section 4.22). The proposed
change enlarged the PMOS mirror units to four times their area at the same W/L, the generator
pair likewise, and MB to sixteen units in four strings of four, with the units at 1.0 um to
hold the zero-TC point. The change was read before it was built, against the specification and
the changed netlists with a description of the change alone, by operating-point and transient
runs of the whole macro rebuilt from those netlists at the three corners and at ff, 1.32 V,
-40 C. The table lists what it found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 34
     - MB at 1.0 um lowers its W/L by 9% and raises the core current by 11.5%. The whole macro
       then draws 6.00 uA at typical with the ramp in reset, 6.00 uA from release to the
       reference crossing and 6.07 uA from enable to 110 us, against the specification's
       6 uA. The description's estimate of 5.7 uA took 0.85 uA for the ramp and comparator,
       which draw 1.27 uA.
     - Misses a stated requirement
     - MB's units stay at 1.1 um, so MB keeps its W/L and the core its current. The zero-TC
       point moves, and tc_ref rises by about 8 ppm/C on the schematic, inside its limits.
     - active_current at typical on the conversion bench
   * - 35
     - With the 11.5% higher current the comparator's bias line sits at 0.09 V at ss, 1.08 V,
       -40 C, so its cascode and sink leave saturation and the comparator's tail runs 12% low.
       The comparator's input switch, with 0.55 V of gate drive, cannot pass the larger
       current. At the former current the line sits at 0.25 V.
     - Risk
     - None needed once the core keeps its current (finding 34).
     - ground_crossing and the conversion at slow_cold
   * - 36
     - The description said that the sixteen MB units keep the former W/L at 1.0 um, and
       xmp5's comment gave 18 um2 for a 32 um2 device.
     - Wording
     - Corrected in the netlists' comments.
     - None needed

Checked without a fault: start-up and restart from the zero state at the three corners and at
ff, 1.32 V, -40 C, where the kick is shortest (0.135 us) and the core has latched before it
ends, with vref within 1 mV in 2.6 to 2.7 us; the headroom of every changed device at
slow_cold (xmn2's VDS 0.128 V, the PMOS units at least 0.29 V against 0.1 V of saturation); the
smallest branch with nominal devices; the ramp's span (350 and 354 counts at typical and
fast_hot); the temperature coefficient at fast_hot (46.9 ppm/C from five operating points);
and the powered-down macro at fast_hot (15.1 nA on vdda). Not checked in the reading: the loops
in AC, mismatch, the crossings other than ff, 1.32 V, -40 C, and the layout. One conversion at
fast_hot in the reading, with the controller's listen line held high, stepped the mux from
ground to the reference with two comparator edges 4 ns apart; the real conversion bench, with
the controller, covers that sequence.

8. Review of the controller's start and reset rules
===================================================

The controller left a start edge during a conversion and the release of its reset undefined,
and it turned a comparator that was high at release into a code. The proposed change gave
``rst_n`` a two-flop synchroniser, made every start edge set a held request in every state,
and ended a conversion whose ground stamp n0 lay under 4 half periods with overflow. The change
was read before it was built, against the specification and the changed controller with a
description of the change alone, by clock-by-clock traces of the register transfers and by
Icarus runs of the controller on the model. The table lists what it found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - A comparator that is high when the ramp is released steps the mux on the release edge,
       which the controller stamps as n0 = 3 half periods. The model did not show the case:
       its comparator decided only once the ramp ran, so it could not be high at release.
     - Risk
     - The model's comparator decides from ``en_ramp`` on and sees the held ramp at 0 V, so a
       threshold below ground keeps it high through the release. The limit stays at n0 under
       4 half periods, two clock periods; a working comparator's ground crossing gives n0 of
       50 half periods or more (the model with the parameter files of the three corners,
       from signoff sim runs of the model bench on 2026-12-26).
     - the controller bench's cases "comparator high at release" and "ground step 20 ns after
       release" (overflow) and "ground step 100 ns after release" (a code)
   * - 38
     - With ``start``'s three flops cleared by the synchronised reset, a start that rises and
       falls within the two clocks of reset recovery is never sampled, and no conversion
       follows.
     - Misses a stated requirement
     - The first two flops of ``start`` are cleared by ``rst_n`` alone, the third and all
       others by the synchronised reset, so the edge is taken on the first clock after
       recovery.
     - the cases "start 0, 1 and 2 clocks after the release of reset" and "start high through
       the release of reset"
   * - 39
     - With an edge held during a conversion, the next conversion begins when the off time
       ends, so the first code is valid for 33 clocks only and ``busy`` is low meanwhile.
     - Wording
     - Stated in the datasheet's conversion timing section.
     - the cases "1 start edge in WAKE", "in RAMP", "in DIVIDE" and "in DONE", which judge both
       codes
   * - 40
     - The description gave no time from the release of ``rst_n`` to the first action.
     - Wording
     - The datasheet gives the third rising edge after ``rst_n`` rises, or the fourth when it
       rises within the flops' recovery window.
     - the reset test, which releases ``rst_n`` at six phases of the clock
   * - 41
     - The state machine's default branch set only the state, and an unreachable state code
       would have left ``en`` and the ramp as they were for one clock.
     - Risk
     - The default branch drives the idle outputs and clears the off time.
     - None needed

Checked without a fault: an edge in WAKE, RAMP, DIVIDE and within the off time, each giving
exactly one more conversion; two and three edges in one conversion merging into one; a start
of one clock period at any phase; start held high, which gives one conversion; and the
divider, the stamps and the still-high copy, which the change does not touch. The cases that
the table names run in the controller's self-checking bench in Icarus and Verilator.

9. Review of the drawn reference
================================

The drawn reference was measured from its GDS and its extraction at commit f753779: the
distance of each N+ area to a contacted substrate tap, the coupling of each net that the enable
switches, the coupling between the bias outputs, the capacitance that the extraction adds to
the reference's loops, and the datasheet's statements against the GDS. The table lists what it
found, with the fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 42
     - The npn13G2's collector lay 27.7 um from the nearest contacted substrate tap. The
       project's LU.b script passed it, because it counted the tap of xml's isolated p-well,
       which sits on nBuLay and does not reach the substrate.
     - Misses the kit's latch-up rule on the real substrate
     - A ptap ring to vss around the npn. For N+ on the substrate the script counts only taps
       on the substrate, and for N+ in an isolated p-well only that well's taps.
     - latchup_ties (layout_rules); the known-answer case of substrate N+ whose only tap in
       reach is inside an isolated p-well, which must report one violation
   * - 43
     - divider.top, which the enable switches, ran 108 um up the analog trunks, 2.99 fF to
       pgate, 1.72 fF to iref.ngate and 1.65 fF to a PTAT mirror gate, outside the coupling
       check's enable class, which read 0.024 fF.
     - Risk, and a figure that did not cover what it named
     - Routed on a right-hand trunk with the enable nets, and counted among them; pgate
       counted among the analog nets.
     - enable_coupling (layout_coupling)
   * - 44
     - ibias_comp, ibias_ramp, iref.casc2 and iref.sgate ran on a 0.6 um pitch: ibias_comp to
       ibias_ramp 9.73 fF, to sgate 7.95 fF, ibias_ramp to casc2 7.53 fF. The comparator's bias
       kicks at each crossing while the ramp runs.
     - Risk
     - vss tracks and a vss trunk between the ramp's and the comparator's bias branches and
       beside sgate; a dummy beside each output's drain.
     - bias_coupling (layout_coupling), at most 0.5 fF
   * - 45
     - ref_loops opened schematic copies of the reference, while the extraction adds 53.4 fF
       between the PTAT mirror gates, 44.1 fF from rgate to bgate and 40.8 fF from rgate to
       pgate.
     - Stability not shown on the built netlist
     - Each loop is opened in a copy of the drawn cell's extraction: the devices on one side of
       the break move to a net of their own, and every extracted capacitance stays in place.
     - ref_loops (benches/ref_loops.py), four loops at the three corners, at least 45 degrees
   * - 46
     - The datasheet said that no analog track lies beside an enable or kick track (pgate ran
       beside kick.kick1 for 8.4 um, 1.29 fF), that every matched group is at 0.000 um (the
       divider's group, 44.6 um apart, was not reported), that the bank's second row is the
       first turned by 180 degrees (it is mirrored), and gave a coupling figure that covered
       seven nets.
     - False record
     - pgate shielded from the kick's tracks; the divider's group reported with an allowance
       of one well pitch, 45 um; the text corrected to what the GDS shows.
     - the layout script's centroid report; enable_coupling; the datasheet's section on the
       reference's layout

10. Review of the enable level shifters
=======================================

The enables en and en_ramp pass a level shifter from vddd to vdda, ``sopra_shift``, after the
macro's kit buffers. The change was read before it was built, against the specification and
the changed macro alone, by transient and DC runs of the whole macro's schematic at the corners
named below, with the controller's signals from kit buffers on vddd. The table lists what it
found.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 47
     - fast_hot with vddd at 1.08 V: the enables reach PMOS gates on vdda at vddd's level, the
       reference never starts, and the conversion ends with overflow.
     - Blocks the design
     - A level shifter to vdda on each enable.
     - split_function, split_error_90, split_reverse_function, split_reverse_error_90,
       split_off_current
   * - 48
     - With vdda up and vddd still at 0 V, all four of the shifter's pull-downs are off and its
       latch settles by leakage. A 1 ms vdda ramp raised en and en_ramp at tt, 85 C (vdda
       5.9 uA) and at ff, 27 C (32 uA), and in 7 of 12 mismatch seeds at tt, 27 C, where some
       runs then stopped with 'timestep too small' at the divider's npn13G2.
     - Draws microamperes and starts the reference without the controller
     - A detector on vdda, a stacked long PMOS and an NMOS with their gates on vddd, clamps
       the latch's output node low while vddd is missing. It draws 1.5 nA at fast_hot with
       vddd 0.24 V under vdda.
     - order_current (power_order, vdda up over 10 us with vddd at 0 V); split_off_current
   * - 49
     - The step register's selects reach the mux's inverters on vdda at vddd's level. At
       fast_hot with vddd 1.08 V they draw 19 nA of the powered-down vdda current.
     - Margin, outside the change
     - None: split_off_current holds the sum under 50 nA.
     - split_off_current
   * - 50
     - With vdda 1.08 V and vddd 1.32 V at ff, 85 C, each of the two kit buffers that take the
       comparator's output draws 0.51 uA from vddd while that output is high.
     - Margin, outside the change
     - None: vddd's current is bound only with en low, where the output is held low.
     - None

Checked without a fault: switching of both edges at ss and sf, -40 and 85 C, with vddd 1.08 V
and vdda 1.32 V (en and en_ramp reach 90% within 1.7 ns and fall within 2.8 ns, against
2 us from en_ramp to the ramp's release); the reverse split at ss, -40 C, fs, -40 C and ff,
85 C; each shifter's static current at the five MOS corners, -40 and 85 C, both splits, with
the enable high and low (at most 2.8 nA); vddd up before vdda; vdda up over 100 ns and vddd
20 us later, at seven corners; and vddd lost while the enable is low. Not checked in the reading: the
shifters' layout, since the macro's top is not drawn.
