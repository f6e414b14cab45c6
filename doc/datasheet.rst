.. ---------------------------------------------------------------------------
.. datasheet.rst  -  SOPRA 8-bit single-slope ADC datasheet
.. ---------------------------------------------------------------------------

========================================================
SOPRA duty-cycled 8-bit single-slope ADC, IHP SG13G2
========================================================

1. Description
==============

SOPRA is an 8-bit single-slope ADC with its own resistorless sub-bandgap reference, for
sensor nodes that sample every few milliseconds and sleep between samples. A rising edge on
``start`` wakes the analog macro from power-down. The reference settles for 25 us, one ramp is
released, and the comparator marks three crossings on it: ground (n0), the input (n1) and the
reference (n2). The controller returns

    code = min(255, round(256 * (n1 - n0) / (n2 - n0)))

so the ramp's slope and the comparator's offset and delay cancel, except for the change of the
offset with the input's level, and then powers the macro down again. The reference needs no
trim, and the macro uses sg13_lv MOS, npn13G2 and cap_cmim only.

The reference biases a diode-connected npn13G2 from a current reference whose MOS resistor
works in deep triode. A source-follower divider takes a third of VBE, and two stacked
subthreshold gate-to-gate PTAT pairs cancel its slope near 0.38 V (section 6). The current
reference's pair is 1:8, with a cascode on its large side, and the divider's top follower is
twice as long as the lower two, so the reference holds against the supply (section 8). Its PMOS
mirror units, the PTAT generator's pair and MB are drawn large for matching, so that every
branch keeps its 200 nA under mismatch at the fast and cold corners (section 7). The ramp is a
cascoded PMOS mirror into 4.8 pF of cap_cmim. The comparator has two stages and a PMOS input
pair with a built-in offset, so the ramp always crosses ground after its release. The offset is
32.6 to 38.1 mV over the three corners (comparator_offset in section 4, on the extracted
cells). A transmission-gate mux steps from
ground to the input and to the reference at each crossing, clocked by the comparator through a
small step register of kit standard cells. The reference's and the ramp's enables pass a level
shifter from vddd to vdda, so vddd may sit anywhere in its range apart from vdda, and the
shifter holds them low while vddd is missing.

The blocks and their connections are shown below.

::

    start, clk, rst_n                      code, valid, busy, overflow
          |                                          ^
          v                                          |
    +-----------+  en, en_ramp, ramp_reset, listen  +----------------------+
    | sopra_ctrl|---------------------------------->| sopra_adc            |
    | (logic)   |<----------------------------------|                      |
    +-----------+      comp_out, step0, step1       |  sopra_ref --vref--+ |
          |                                         |     | bias         | |
          +--> code                                 |     v              v |
                                                    |  sopra_ramp    sopra_mux <-- vin
                                                    |     | vramp        | vmux  |
                                                    |     v              v       |
                                                    |     +-> sopra_comp <+      |
                                                    |            | comp          |
                                                    |            v               |
                                                    |        sopra_step -> mux   |
                                                    +----------------------------+

2. Pins
=======

The analog macro ``sopra_adc`` has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``vdda``
     - supply
     - analog supply, 1.08 to 1.32 V
   * - ``vddd``
     - supply
     - logic supply, 1.08 to 1.32 V independent of vdda, for the macro's logic buffers and step
       register
   * - ``vss``
     - ground
     - common ground
   * - ``vin``
     - analog in
     - input, ground to vref, through up to 10 kOhm
   * - ``vref``
     - analog out
     - reference output, for test
   * - ``en_in``
     - in
     - reference enable
   * - ``en_ramp_in``
     - in
     - ramp and comparator enable
   * - ``ramp_reset_in``
     - in
     - ramp reset and step register clear
   * - ``listen_in``
     - in
     - lets the comparator clock the step register
   * - ``comp_out``
     - out
     - comparator output
   * - ``step0_out``, ``step1_out``
     - out
     - step register state

The controller ``sopra_ctrl`` has the following pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - ``clk``
     - in
     - 8 MHz clock
   * - ``rst_n``
     - in
     - reset, active low: asserted at once, released through two flops on ``clk``
   * - ``start``
     - in
     - a rising edge requests one conversion
   * - ``comp``, ``step0``, ``step1``
     - in
     - from the macro, synchronised inside
   * - ``en``, ``en_ramp``, ``ramp_reset``, ``listen``
     - out
     - to the macro
   * - ``code[7:0]``
     - out
     - corrected code
   * - ``valid``
     - out
     - high while the code of the last conversion is held
   * - ``busy``
     - out
     - high from wake-up to the code
   * - ``overflow``
     - out
     - no reference crossing, a span under 128 half periods, a ground stamp under 4 half
       periods, or a step state moving backwards
   * - ``count0``, ``count1``, ``count2`` [10:0]
     - out
     - crossing stamps in half clock periods, for test

3. Operating conditions
=======================

The circuit is specified over the following conditions.

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Analog supply vdda
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Logic supply vddd, independent of vdda
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -40
     - 27
     - 85
     - C
   * - Clock
     -
     - 8
     -
     - MHz
   * - Input
     - 0
     -
     - vref
     - V
   * - Input source impedance
     -
     -
     - 10
     - kOhm

The sign-off corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, resistors,
MIM and npn13G2 at wcs) and fast_hot (ff, 1.32 V, 85 C, bcs), with vddd equal to vdda. The
rows whose names begin with split set vddd to the other end of its range: 1.08 V at fast_hot
and 1.32 V at slow_cold.

4. Electrical characteristics
=============================

Every figure below comes from ``signoff run`` on ``signoff/sopra.toml``,
``signoff/sopra_ref.toml``, ``signoff/sopra_comp.toml`` and ``signoff/sopra_ramp.toml``, in the
run named above the tables. Min and max span the three corners and every fraction or mismatch
sample of a row; typ is the value at the typical corner. The netlist column says what was
simulated. "Extracted" is a drawn cell's extraction, alone or, for the reference's rows, in its
own benches. "Extracted, loops opened" is the reference's extraction with one loop opened in
each of four copies (section 9.3). "Extracted reference, comparator and ramp; schematic mux,
enable shifters and step register" is the whole macro with those three extractions and with the
mux, the two enable shifters and the step register as schematics with estimated wire loads. "Model" is the real-number model with
parameters from block runs on that netlist.
The noise rows are estimates from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient.

The error before calibration (raw_error_90) is the error of a converter that uses the typical
corner's fixed stamps, n0 of 78 and n2 - n0 of 774 half periods, in place of its own, so it
shows what the calibration removes at each corner. The comparator's edge rows (comp_o1_fall to
comp_edge_peak) give the output edges of its second stage and of its output inverter in the
macro, with the two kit buffers on ``comp``, and the charge and peak current drawn from
``vddd`` at an edge. The conversion decks solve with KLU and a charge tolerance of 1 fC, which
the step register's kit cells need to switch only at their clock edges (SOPRA design failures,
sections 4.27 and 4.28).

.. include:: datasheet_tables.rst

5. Conversion timing
====================

The controller runs from the 8 MHz clock and steps through the states of the following table.

.. list-table::
   :header-rows: 1

   * - State
     - Length
     - Analog
   * - OFF
     - at least 32 clocks after reset or a conversion
     - everything off, step register cleared
   * - WAKE
     - 200 clocks (25 us)
     - reference on, ramp and comparator on for the last 16 clocks
   * - RAMP
     - until the reference crossing, at most 1,400 half periods
     - ramp released, step register listens to the comparator
   * - DIVIDE
     - 11 clocks
     - reference, ramp and comparator off
   * - DONE
     - until the next ``start`` edge
     - ``valid`` high, code held

At release ``ramp_reset`` falls and ``listen`` rises on the same clock edge. Each rising edge
of the comparator clocks the step register, a two-flop Johnson counter whose state steps from
ground (00) to the input (01), the reference (11) and past it (10). The controller samples the
step state on both clock edges and stamps each step in half periods. The time from ``start``
to ``valid`` is the first_code row of section 4.

If the comparator stays high for 16 clocks with the step state unchanged, the new level had
already been passed when the mux reached it. The controller then copies the previous stamp and
steps the register itself, so an input at ground reads 0 and one above the reference reads 255.
A ramp without a reference crossing within 1,400 half periods, a span n2 - n0 under 128 half
periods (64 counts, well below the span of any working part), or a step state that moves
backwards ends with code 255 and ``overflow``. So does a ground stamp n0 under 4 half periods
(two clock periods): the comparator was then already high when the ramp was released, since a
working comparator needs over 100 ns and the ramp several microseconds to reach its offset.

A conversion is requested by a rising edge of ``start``, which passes through two flops and
is taken as the first high sample after a low one. A start that is high for one clock period
is therefore always seen, whatever its phase, and a start that is high through the release of
reset counts as an edge. The conversion then runs to its end however short the start was,
including a start shorter than the wake. The following table gives what an edge does in each
state.

.. list-table::
   :header-rows: 1

   * - State at the edge
     - Effect
   * - OFF or DONE, off time over
     - a conversion begins at the next clock edge
   * - OFF or DONE, within the off time
     - held; the conversion begins when the off time ends
   * - WAKE, RAMP or DIVIDE
     - held for one more conversion, which begins when the off time after this one ends
   * - any, while an edge is already held
     - merged into the held conversion

Behind a held edge the first conversion's code stays valid only through the off time, 33
clocks (4.1 us) with ``busy`` low, and ``valid`` falls when the held conversion begins. A
system that gives a new start before ``valid`` rises must read the code within those clocks.

``rst_n`` clears the controller at once, without the clock, and its release passes through
two flops. The controller acts from the third rising clock edge after ``rst_n`` rises, or from
the fourth when ``rst_n`` rises within the flops' recovery window before an edge. A start edge
in these clocks is not lost, since the first two flops of ``start`` are cleared by ``rst_n``
alone. After reset the off time of 32 clocks runs before the first conversion begins.

While ``en_in`` is low the analog supply draws only leakage, and the macro's logic on ``vddd``
stays powered. The sleep current of the two together is the sleep_current row of section 4,
which is not met (section 12).

The supplies may come up in either order. While ``vddd`` is still at 0 V, the enable shifters
hold ``en`` and ``en_ramp`` low, so the analog supply draws only leakage (order_current in
section 4).

6. Curves
=========

The reference against temperature at the three corners, on the extracted reference, is shown
below. It is made by ``make datasheet`` with ``scripts/datasheet.py`` from the ref_tempco runs
of ``signoff/sopra_ref.toml``.

.. image:: vref_temperature.png

The reference's start-up from enable at the typical corner, on the extracted reference, is
shown below (vref, the kick device's gate and the supply current). It is made by ``make
plots`` with ``scripts/plot_startup.py`` from the ref_startup bench of ``signoff/sopra.toml``,
run by ``signoff sim`` at the typical corner at commit 97c6d10 on 2026-12-26.

.. image:: ref_startup.png

The code error against the input at the typical corner is shown below. The line is the model
with the controller over 4,096 inputs, from the model bench of ``signoff/sopra.toml`` in the
clean-clone run that gives the tables of section 4, and the points are the transistor
conversions of the same run, with the extracted reference, comparator and ramp and the mux and
step register as schematics. The model's error is its quantisation
to whole codes and half-period stamps, plus the ramp's bow.

.. image:: code_error.png

The drawn reference, 178.2 um by 222.1 um, is shown below, with the enable rows at the bottom
and the PTAT pairs and their capacitors at the top (section 9). It is made by ``make plots``
with ``scripts/plot_layout.py``.

.. image:: sopra_ref_layout.png

7. Mismatch and crossing corners
================================

The whole conversion was run with 10 fixed mismatch seeds at the typical corner at 10% and 90%
of the reference, on the extracted reference, comparator and ramp, outside CI. Every code lies
within 1.5 LSB of the ideal (SOPRA conversion mismatch, section 2). Each block's shortest bench
was run once at six crossing corners of process, supply, temperature and passives, on the
extracted reference, comparator and ramp, and no block stopped working or missed a row there but
the sleep current, which is not met at fast_hot either (SOPRA crossing corners, section 2). The
whole conversion was not run at these crossings. At sf, 1.08 V, -40 C the comparator's offset
falls with the input's level, and conversions at 10% and 50% of the reference read more than 1.5
LSB low. With 30 fixed mismatch seeds at the four crossings at -40 C and at ff, 1.08 V, 85 C,
the smallest branch of the reference has a mean less three sigma of at least 219 nA and no
sample under 231 nA (SOPRA crossing corners, section 3).

The whole conversion was run at 12 fractions from 0.02 to 1.05 of the reference, none of them a
fraction of section 4's rows, at the three corners, on the extracted reference, comparator and
ramp, outside CI. Every run completed with its code within 1.5 LSB of the ideal (SOPRA
conversion sweep, section 2).

8. Supply rejection and noise
=============================

The reference's line regulation is measured from start-up transients at 1.08 V and 1.32 V at
each corner's process and temperature, with ``en`` following the supply, and its supply
rejection from .ac at the corner's supply. The line regulation is bound at 7 mV/V by the
project. The cascode on the current reference's large pair holds its drain against the
supply, and the divider's top follower, whose drain is at vdda, is twice as long as the lower
two. The conversion is ratiometric to the reference only for inputs derived from it, so a
supply step moves the code of an independent input by the reference's change.

The reference's output noise is integrated from 100 Hz to 10 MHz in its own bench. The
comparator's input-referred noise is taken at its trip point with the mux at ground, and the
reference's output noise again with the comparator and mux on it, both integrated from 100 Hz
to 1 MHz, above which the comparator's gain falls. The code noise row weights the comparator's
noise at the three crossings, and the reference's at the last, by the code's sensitivity to
each stamp at 90% of the reference. These are estimates from .noise, since ngspice has no
periodic noise analysis.

9. Layout of the reference
==========================

``layout/sopra_ref.py`` draws the reference in KLayout from the kit's PCells. It reads every
device's width, length and finger count from the schematic, ``analog/sopra_ref.sp`` and the
cells that it includes, and stops with an error where a drawn finger differs from the
schematic's in width or length, or where a device's drawn fingers do not add up to its count.
The script is the core's floorplan: a placement table of rows, a table of tracks for each
routing channel, and the lists of trunks at the cell's two sides. It has no placer or router of
its own.

9.1 Floorplan
-------------

The rows are listed from the bottom of the cell up in the following table.

====== ==================================================================================
Rows   Contents
====== ==================================================================================
0, 1   enable inverters, kick one-shot and its bounded sink, divider switch, in their own
       n-well and ptap ring; the kick's timer capacitor beside them
2      power-down pull-downs and the bias sinks' switches, gates towards the enable rows
3, 4   bias sinks, the 1:8 pair of the current reference, its cascode and MR
5      PTAT generator's NMOS mirror, bias cascodes, MB strings
6      VBE/3 divider in three isolated p-wells, npn13G2 in its own ptap ring
7, 8   pgate mirror bank, PTAT generator's PMOS pair
9      NMOS mirrors of the two PTAT followers
10-12  PTAT pairs of the two followers side by side; vref and step capacitors beside them
====== ==================================================================================

Routing channels run between the rows on Metal3. Sources and drains reach them upwards on
Metal2 and gates downwards on Metal4. A net met in more than one channel rises on a Metal2
trunk: the analog nets on the cell's left side, and the enable and kick nets, divider.top and
vdda on its right. divider.top is the divider's supply, which en_b switches through xms in row
0, so it is routed as an enable net. The enable and kick nets run in the channels of rows 0 to 2
only. divider.top runs in the channel between rows 0 and 1 and, to reach the follower, in the
one between rows 6 and 7 on its lowest track, under vdda; the follower's well is the one beside
the npn, so that track crosses no vdiv stub. pgate, the one analog net in the channels of rows 0
to 2, has a vss or vdda track on both sides there, and the kick device that drives it is at the
end of its row. No analog track therefore lies beside an enable or kick track: the extraction
gives at most 0.084 fF between an analog net and an enable net (section 9.3).

vss tracks run beside every track of vref, step and vdiv, and vss trunks between their trunks.
In the channels of the bias cascodes a vss track runs between the ramp's branch (ibias_ramp and
its cascode's source casc1) and the comparator's (ibias_comp and casc2), and another between
them and sgate, the sinks' gate; a vss trunk runs between the trunks of casc1 and casc2. The
ports are on Metal3 at the cell's edges: vref, ibias_ramp, ibias_comp and vss on the left, en
and vdda on the right.

9.2 Matching
------------

The matched groups are drawn as the following table gives. Every finger is a device of its
own, so each sees the same diffusion and neighbours, and each row of a group has a dummy
finger at both ends, tied off to its body. The divider's follower is the exception: it is two
devices of two fingers on shared diffusion, with no dummies in its well.

================================= ===================================================================
Group                             Arrangement
================================= ===================================================================
PTAT pairs xa:xb (2:23)           three rows of nine fingers, xa in the middle of the outer rows;
                                  23 fingers on two rows would leave xb's centroid a 46th of the
                                  row pitch off in y
PTAT mirrors xm1a:xm1b, xm2a:xm2b ABBA in one row, two 2 um fingers each
generator mirror xmm1:xmm2        ABBA in one row
1:8 pair xmn1:xmn2                one row, xmn1 in the middle
generator pair xmd1:xmd2 (1:10)   one row, xmd1 in the middle
bias sinks                        the reference stack xmn3 and xmn3b and its two copies on two rows,
                                  cross-coupled
pgate mirror bank                 22 fingers of xmp1 to xmp5, the divider's xmp, xt1 and xt2 on two
                                  rows; the second holds the first's fingers in reverse order, each
                                  drawn the same way up, so it is the first mirrored about the
                                  bank's vertical centre line, not turned
divider xmf, xmu, xml             three isolated p-wells of one size at one pitch, xml, xmu, then xmf
                                  beside the npn (xml's tied to vss); xmu and xml have a dummy at
                                  each side, the follower's four fingers fill its well
================================= ===================================================================

The layout script prints the offset of each member's gate centroid from its group's, in x and
y. It stops at 0.1 um for every group but the divider's, and every offset of those nine groups
is 0.000 um in both axes. The divider's three devices each have an isolated p-well of their own,
on three body nets, so they share no centroid. Their group has its own allowance of 45 um, one
well pitch: the script gives xml at -44.620 um and xmf at +44.620 um from the group's centroid
in x, xmu at 0.000 um, and 0.000 um in y for all three, and stops where a pitch grows beyond the
allowance. The cascodes xmc1 to xmc3 are single fingers in one row and share no centroid; their
mismatch moves only the sinks' drain voltage. A dummy lies beside the drain of xmc1 and of xmc2,
the two bias outputs, so neither faces the other's branch or the shared gates.

9.3 Checks of the drawn cell
----------------------------

Besides DRC and LVS (section 4), the drawn cell is measured by the project's own script,
``scripts/layout_rules.py``, on its GDS: latch-up ties (LU.b), wide-metal spacing, and wells
whose net reaches no terminal (floating_wells). For LU.b, N+ on the substrate counts only
contacted taps on the substrate, and N+ in an isolated p-well only the taps of its own well.
On the extraction the script gives two coupling figures. enable_coupling is the largest
coupling of one of eight analog nets, vref, bgate, rgate, pgate, vdiv, step and the two PTAT
mirror gates, to an enable or kick net or to divider.top (at most 0.5 fF). bias_coupling is the
largest coupling between the ramp's bias branch, ibias_ramp and casc1, and the comparator's,
ibias_comp and casc2, or of either bias output to the sinks' gates sgate and cgate. The rows of
the first four figures are in section 4.

The first drawing had six faults that DRC and LVS do not see. The following table gives each,
and what the redrawn cell gave, from the GDS of commit 0c7f172 and its extraction by
``signoff extract``.

================================================ ===============================================
Fault of the former drawing                      Redrawn cell
================================================ ===============================================
the isolated wells' rings floated                floating_wells 0; the ring's via lands on its
                                                 Metal1 bar
six mirror devices drawn at half the schematic's every finger checked against the schematic;
finger width                                     the extraction gives 4 um fingers for xmm1 and
                                                 xmm2 and 2 um for xm1a to xm2b, as drawn in the
                                                 schematic
matched groups with centroids apart by up to     every offset of the nine common-centroid
5.66 um                                          groups 0.000 um in x and y; the divider's
                                                 group was not reported
vref, bgate, rgate and a PTAT mirror beside      largest coupling of a pair 0.024 fF, over seven
enable and kick nets, up to 20.1 fF a pair       analog nets, without pgate or divider.top
kick and enable gates in the analog rows' taps   own n-well and ptap ring, at the bottom
and well
bias outputs as stubs inside the cell            ibias_ramp and ibias_comp at the left edge
================================================ ===============================================

The redrawn cell had four further faults, found on its GDS and extraction at commit f753779.
The following table gives each, and what the present cell gives, from the GDS of commit
45e12cb, which the later commits leave unchanged, the script's printout on it, and its
extraction by ``signoff extract``.

================================================ ===============================================
Fault of the redrawn cell                        Present cell
================================================ ===============================================
npn13G2's collector 27.7 um from the nearest     a ptap ring to vss around the npn; LU.b 0 with
contacted substrate tap; the script counted the  only substrate taps counted for N+ on the
tap of xml's isolated p-well                     substrate
divider.top, which en_b switches, up the         on a right-hand trunk and its channel's lowest
analog trunks to row 6: 2.99 fF to pgate,        track, under vdda; enable_coupling 0.084 fF
1.72 fF to iref.ngate, 1.65 fF to a PTAT         (pgate to en_b) with divider.top and pgate
mirror gate, not counted by enable_coupling      counted
pgate on the track beside kick.kick1 between     a vss track between, the kick device at its
rows 1 and 2, 1.29 fF                            row's end; 0.061 fF
bias outputs, casc2 and sgate on a 0.6 um        vss tracks between the two branches and beside
pitch: ibias_comp to ibias_ramp 9.73 fF, to      sgate, a dummy beside each output's drain;
sgate 7.95 fF, ibias_ramp to casc2 7.53 fF       bias_coupling 0.222 fF, ibias_comp to cgate,
                                                 the gate of its own cascode
================================================ ===============================================

The schematic and the extraction give the same reference, as the following table shows. The
values are the reference at the end of each of ref_tempco's runs at the typical corner, from
``signoff sim signoff/sopra_ref.toml ref_tempco --corner typical``, with and without
``--schematic``, at commit 0c7f172 on 2026-12-26.

=========== ================ ================= ==========
Temperature Schematic (V)    Extraction (V)    Difference
=========== ================ ================= ==========
-40 C       0.377102         0.377103          0.001 mV
-27.5 C     0.377519         0.377520          0.001 mV
-15 C       0.377772         0.377774          0.002 mV
-2.5 C      0.377883         0.377885          0.002 mV
10 C        0.377871         0.377873          0.002 mV
22.5 C      0.377753         0.377756          0.003 mV
35 C        0.377549         0.377551          0.002 mV
47.5 C      0.377279         0.377282          0.003 mV
60 C        0.376981         0.376984          0.003 mV
72.5 C      0.376703         0.376706          0.003 mV
85 C        0.376458         0.376463          0.005 mV
=========== ================ ================= ==========

In the same runs, and in those at slow_cold and fast_hot, the temperature coefficient is 30.20,
34.43 and 54.20 ppm/C on the schematic and 30.16, 34.46 and 54.32 ppm/C on the extraction
(typical, slow_cold, fast_hot). Row tc_ref_extracted in section 4 gives the clean-clone run's.

The reference's four loops are opened in copies of its extraction, so that their margins hold
the drawn cell's capacitance, among it 53.7 fF between the PTAT mirror gates and 44.4 fF and
41.1 fF from rgate to bgate and to pgate (``signoff extract`` of the cell of commit 45e12cb). In each copy ``benches/ref_loops.py`` moves the devices on
one side of one loop's break to a net of their own: the drains of the mirror unit xmp1 and the
cascode xmn2c for the core loop, and the gates of the diode-connected xb1, xb2 and xmd2 for the
two followers and the generator. Every extracted capacitance stays where it was, so the closed
copy is the drawn cell. The following table gives the phase margins, from the clean-clone run
named above the tables of section 4.

=========== ============= ============== =============== ================
Corner      Core loop     First follower Second follower Generator, rgate
            (deg)         (deg)          (deg)           (deg)
=========== ============= ============== =============== ================
typical     96.37         79.71          86.27           75.69
slow_cold   96.26         77.84          86.08           74.36
fast_hot    95.65         81.58          86.74           77.80
=========== ============= ============== =============== ================

On the schematic's copies the same loops gave 79.03 to 95.99 degrees (clean-clone run of commit
6f5f135). With the drawn cell's capacitance the least margin falls from 79.03 to 74.36
degrees, both at slow_cold, against the 45 degrees of ref_loops.

10. Layout of the comparator
============================

``layout/sopra_comp.py`` draws the comparator in KLayout from the kit's PCells, with the
drawing helpers that it shares with the reference's script (``layout/drawing.py``). It reads
every device's width, length and finger count from ``analog/sopra_comp.sp``, and stops where a
drawn finger or a device's finger count differs from the schematic. The cell is 49.8 um by
83.3 um (4,145 um2), as signoff measures it.

10.1 Floorplan
--------------

The rows are listed from the bottom of the cell up in the following table. A device marked
flipped is drawn mirrored top to bottom, so that its source and drain reach the channel below
its row and its gate the channel above.

====== ==================================================================================
Rows   Contents
====== ==================================================================================
0      delay capacitor xcdly
1, 2   enable and delay devices and the bias switch xmsw, NMOS then PMOS
3      tail and bias mirror xmtail:xmbias
4      input pair xminp:xminn in an n-well tied to tail, moved sideways so that the drain
       of xminn lies under the load's first xmld2 drain
5      NMOS load mirror xmld1:xmld2
6      d2 clamp xmpd2 (flipped), second stage xmcs and xmcsen, output NMOS xminvn (flipped)
7      o1 clamp xmpo and current source xmsrc (both flipped), output PMOS xminvp
====== ==================================================================================

The second stage sits over the middle of the load. d1 and d2 each rise from the channel under
the load to the one above it on a trunk inside the cell, over the load's first drain of the
net; the drains of xminn and xmpd2 lie on d2's trunk. Every pin of o1 ends in the channel
between rows 6 and 7, so o1 needs no trunk, and out rises on a trunk just right of the second
stage. inp and inn run side by side in the channel below the pair, with a vss track on each
side and tail, pbias and vdda below, and leave the cell on the right; o1 and out run two rows
above them. The enable nets run in the channels of rows 0 to 3, and reach the second stage's
gates on tracks of their own: en on the top level of the channel above the load, beside out;
en_b on the lowest level of o1's channel, with a vss track between it and cs_s; and en_d in the
top channel, beside out. vss, en and vdda are on Metal3 at the left edge, and out, inp, inn and
ibias_comp at the right.

The comparator's delay rests on the wiring of its high-impedance nodes, which the following
table gives for the floorplan of commit 45e12cb and for the present one, summed over every
capacitance of the net in ``signoff extract signoff/sopra_comp.toml sopra_comp`` at each
commit; the present cell is that of commit 964090b, which the later commits leave unchanged.
The schematic had assumed about 2 fF on each (SOPRA design failures, section 8.1).

=========== ======================= ==============
Net         Earlier floorplan (fF)  Present (fF)
=========== ======================= ==============
d1          17.0                    11.9
d2          13.9                    5.8
o1          12.6                    3.8
out         8.5                     4.3
=========== ======================= ==============

10.2 Matching
-------------

Each matched group is drawn in unit fingers in one row, with a dummy finger at each end tied
off to its body, as the following table gives.

=========================== ============================================================
Group                       Arrangement
=========================== ============================================================
input pair xminp:xminn, 2:1 3 um by 3 um fingers, A B A
load mirror xmld1:xmld2     1 um by 4 um fingers, A B B A
tail mirror xmtail:xmbias   1 um by 4 um fingers, T B T B T
=========================== ============================================================

The layout script prints the offset of each member's gate centroid from its group's and stops
at 0.1 um. Every offset is 0.000 um in x and y (``make build/layout/sopra_comp.gds``).

10.3 Checks of the drawn cell
-----------------------------

``signoff/sopra_comp.toml`` holds the drawn cell to zero DRC errors, an LVS match and one row
on the comparator alone: its built-in offset at ground on the extraction (bench
``comp_offset``), between 15 and 50 mV. The bench biases the comparator with an ideal sink of
321.5 nA, the reference's comparator branch at the typical corner, ties inn to ground and
sweeps inp at 0.25 mV/us. The lower limit is six times the offset's mismatch sigma of about
2.5 mV, so the output is low at the ramp's release. At the upper limit the slowest ramp still
reaches the reference inside the controller's 1,400 half periods and the 120 us from enable to
code. ``signoff/sopra.toml`` checks the cell's GDS with the project's own rules (rows
comp_latchup_ties, comp_wide_metal_spacing and comp_floating_wells). The extraction holds no
capacitance between inp or inn and o1, out or an enable net. Section 4 gives the rows.

The comparator in the macro, on the extracted reference, comparator and ramp, gives the delay
and the code error next to the range ends in the following table, from ``signoff sim`` of the
comp_delay and conversion benches of ``signoff/sopra.toml`` at commit 964090b. The delay runs
from the ramp passing the built-in offset to the output's half swing.

============ ================ =================== ================ ================
Corner       Delay at ground  Change of the delay Error at 0.8%    Error at 99%
             (ns)             to the reference    (LSB)            (LSB)
                              (ns)
============ ================ =================== ================ ================
typical      112.7            24.8                -0.048           0.56
slow_cold    97.0             20.3                -0.048           0.56
fast_hot     129.3            19.7                -0.048           -0.44
============ ================ =================== ================ ================

The drawn comparator is shown below, with the delay capacitor at the bottom and the second
stage at the top. It is made by ``make plots`` with ``scripts/plot_layout.py``.

.. image:: sopra_comp_layout.png

11. Layout of the ramp
======================

``layout/sopra_ramp.py`` draws the ramp with the same helpers. It reads every device's width,
length and finger count and the capacitor's size from ``analog/sopra_ramp.sp``. The cell is
176.3 um by 67.7 um (11,931 um2), as signoff measures it, with the mirror folded into an array
of three rows and the capacitor beside it.

11.1 Floorplan
--------------

The rows are listed from the bottom of the cell up in the following table.

====== ==================================================================================
Rows   Contents
====== ==================================================================================
0      reset switch xmrst, under the top plate's tab of the capacitor
1      cascodes xmoutc and xminc (four 10 um fingers)
2 to 4 17:2 mirror xmin:xmout, three rows of seven places, a dummy at each row's end
5, 6   bias switch xmsw, power-down pull-up xmoff and the enable inverter
====== ==================================================================================

The integrating capacitor xcramp, one cmim of 56.6 um by 56.6 um (4.8 pF), stands to the right
of the cascode and mirror rows. It is one device, because its 3,204 um2 lies within the kit's
5,625 um2 for one MIM (MIM.g). The reset switch lies under the top plate's tab: the tab's via
is 0.85 um to the right of the switch's active area and 4.3 um above it, and both meet on one
vramp track. vramp runs only in the two channels under and over the cascode row; in the lower
one its track lies between two vss tracks. The enable nets run only in the three channels at
the top of the cell, behind a vss track. ramp_reset has the lowest channel to itself and leaves
the cell on the right. From ``signoff extract signoff/sopra_ramp.toml sopra_ramp`` on the cell
of commit 45e12cb, which the later commits leave unchanged, vramp couples to ramp_reset by
0.023 fF, and no capacitance is extracted between vramp and en, en_b or en_s.

11.2 Matching
-------------

Every mirror finger is a device of its own, 1 um by 10 um, on a pitch of 11.28 um along a row
and 8.27 um between rows. The array of 21 places is point-symmetric about its centre place, an
xmin finger. xmout's two fingers are the middle places of the lowest and the highest row, the
other 16 xmin fingers stand in point-symmetric pairs, and the middle row has a dummy place at
each end. Every row also has a dummy finger at each end, and all dummies are tied to vdda. The
two channels between the mirror rows hold four tracks each, so the rows lie at one pitch. Both
offsets from the group's centroid are 0.000 um in x and y; the script stops at 0.1 um. The
cascodes share no centroid, since their mismatch moves only the mirror's drain voltage.

11.3 Checks of the drawn cell
-----------------------------

``signoff/sopra_ramp.toml`` holds the drawn cell to zero DRC errors, an LVS match and one row,
the ramp's slope from 0.05 to 0.35 V on the extraction (bench ``ramp_slope``). The bias is an
ideal sink of 322 nA at every corner, the reference's ramp branch at the typical corner, so the
row holds the spread of the mirror and the capacitor alone. Its limits, 5.15 to 11.25 mV/us,
are the specification's span of 256 to 560 counts of the 8 MHz clock over 0.36 V.
``signoff/sopra.toml`` checks the cell's GDS with the project's own rules (rows
ramp_latchup_ties, ramp_wide_metal_spacing and ramp_floating_wells). Section 4 gives the rows.

The drawn ramp is shown below, with the mirror array at the left and the capacitor at the
right. It is made by ``make plots`` with ``scripts/plot_layout.py``.

.. image:: sopra_ramp_layout.png

12. Figures not met
===================

One row of section 4 is not met. It stands in ``signoff/pending`` with its best figure.

The sleep current, the analog supply and the macro's own ``vddd`` with ``en_in`` low, is bound
at 50 nA at fast_hot by the project, and reads 180.6 nA. The analog supply's part, 15.5 nA, was
halved by a longer divider switch and a stacked pull-down in the kick, but the macro's 21 kit
cells on ``vddd`` leak about 165 nA. Three attempts at a switched logic rail that removes
``vddd`` from them while off are recorded in SOPRA design failures, section 4.17. Each met the
row in simulation but stopped conversions or the wake-up with 'timestep too small', so none is
kept. Those stops came with the former solver settings, before the charge tolerance of 1 fC
that the step register's cells were later found to need (SOPRA design failures, section 4.28).
