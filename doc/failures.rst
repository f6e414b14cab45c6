.. ---------------------------------------------------------------------------
.. failures.rst  -  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
SOPRA design failures
======================

Each failure below was met in simulation of the schematic while the first circuit was built,
while its corners and mismatch were closed, while the model, the controller's benches and
its flow were built (section 3), while the circuit was repaired after the review of the
signed-off design (section 4), or while the model, the controller and the record were repaired
(section 5), in the layout's build and checks while the reference's layout was redrawn
(section 6) and repaired (section 7), while the comparator (section 8) and the ramp (section 9) were drawn, and
while the macro's benches were run on the three extracted cells (section 10).
The figures come from the named bench or from a scratch transient of the block alone.

1. Reference
============

1.1 Wire loads not accepted
---------------------------
A wire load written as ``C1 net vss cparasitic c=2f`` stopped ngspice with an unknown
parameter, because the kit's ``cparasitic`` is a subcircuit. Every wire load is now an X
instance.

1.2 Wide single-finger PMOS
---------------------------
A PMOS of W = 50 um in one finger carried seven times less current than expected from a
5 um device, so the gate generator of the MOS resistor sat 64 mV below its input instead of
above it. Every PMOS is now drawn in fingers of 5 um or less, and every ratio is made with
equal finger widths and ``ng``, since the NMOS current also grows faster than W.

1.3 Temperature slope of the bias current
-----------------------------------------
With the bias transistor MB equal in size to the MOS resistor MR, the current rose 24% from
-40 to 85 C. MB is now 0.7 um / 2 um against 2 um / 13 um for MR, chosen by a scan, and the
sink current moves by less than 1% over temperature at typical. MR and MB were sized again
when MR became a series stack (sections 1.11 and 1.12).

1.4 Power-down leakage of the bias sinks
----------------------------------------
The first bias sinks were subthreshold mirror copies and leaked 148 nA each at fast_hot, for
320 nA in all with the reference off. The sinks are now a separate long-L mirror with series
switches that open with ``en``.

1.5 Bias sinks above their set current
--------------------------------------
Without cascodes the sinks gave 445 nA, and 333 nA at L = 4 um, instead of about 260 nA,
from their drain voltage. The sinks are now cascoded and give 275 nA at typical.

1.6 Start-up kick too strong
----------------------------
The long-L kick device, estimated at 2 uA from the kit's model cards, carried 5 uA, and over a 1 us pulse the
whole reference followed it to about 71 uA (about 60 pC per start). The device is now 24 um
long in all, as three devices of 8 um in series (section 1.10), for 2.0 uA, and the one-shot lasts 0.17 to 0.32 us. The charge per start is still 6 to 8 pC
against the 2 pC of the budget, about 0.09 uA averaged over a conversion.

1.7 Settling measured on a reference that never started
-------------------------------------------------------
The first ref_startup bench reported a reference that never started as settled (0 us at
slow_cold, 20 us at typical), because vref stayed near its final value by leakage alone. The
bench now counts vref as settled only while the reference's bias current is above 100 nA.

1.8 Divider current at the first size
-------------------------------------
Three NMOS of 4 um / 4 um carried 81 nA at slow_cold at VGS = VBE/3, against the floor of
200 nA. At 8 um / 8 um they carry 244 nA at slow_cold, 707 nA at typical and 1,278 nA at
fast_hot (ref_branches), a ratio of 2.9 between typical and slow_cold, well inside the 15
that the current budget allows.

1.9 Reference output above 0.36 V
---------------------------------
vref settles at 371 to 376 mV instead of about 362 mV. The follower at the top of the
divider sees the largest drain voltage and needs a smaller VGS, so the divider's output lies
a little above VBE/3. The ramp is sized for the measured vref.

1.10 Devices beyond the model's range
-------------------------------------
MR (13 um), the kick's sink (24 um) and the comparator's delay PMOS (16 um) were longer than
the 10 um for which the kit states its lv MOS model, so their corner and mismatch figures
were extrapolations. Each is now a series stack of devices of at most 10 um. Split into two
halves of 6.5 um, MR carried 17% less current, and the smallest branch fell to 209 nA at
typical and 189 nA at slow_cold (ref_branches on the schematic), below the 200 nA floor.

1.11 Current against temperature coefficient
--------------------------------------------
A scan of MR's width and MB's width (ref_branches and ref_tempco at the three corners on the
schematic) showed that every gain in branch current costs temperature coefficient, because the
PTAT followers move toward moderate inversion. MR at 2.6 um wide and 6.5 um per half gave
225 nA at slow_cold with tc_ref of 61, 33 and 30 ppm/C at slow_cold, typical and fast_hot.
MR at 3.0 um gave 248 nA but 80 ppm/C at slow_cold.

1.12 Branch floor under mismatch
--------------------------------
With 30 mismatch samples at slow_cold the smallest branch ranged from 179 to 255 nA, and two
samples fell below 200 nA (ref_branches on the schematic). The whole current moved together,
so the spread came from the core loop. Larger xmn1 and xmn2 (four times the area) and larger
xmp1 and xmp2 left the relative spread at about 20%, and a longer MB changed the current
level instead. MB, at 1.1 um by 2 um, was the smallest device of the loop and set MR's gate.
It is now four such devices, two in series by two in parallel, which keeps its VGS and halves
its VT spread. With MR at 2.8 um the 30 samples range from 214 to 262 nA at slow_cold, the
nominal floor is 250 nA, and tc_ref is 75, 40 and 37 ppm/C at the three corners.

1.13 Time step at start-up under mismatch
-----------------------------------------
One mismatch sample of ref_branches at slow_cold stopped with 'timestep too small' in the
npn13G2 just after enable, and so did ref_startup at slow_cold and ref_tempco at the -40 C
crossings once the reference had lost its wire loads. A 10 ns limit on the time step of the
three benches' transients carries them through.

2. Ramp, comparator and mux
===========================

2.1 Ramp current too high
-------------------------
The ramp's cascode was first one PMOS finger of 40 um. In the kit's model such a finger shows
a VSG about 80 mV lower than narrow fingers, and the ramp current came out 2.4 times too
high. The device is now four fingers (``ng=4``). The same effect had broken a 24 um device of
the comparator's pair.

2.2 Ramp mirror ratio
---------------------
With an output device 8 um long the ramp mirror gave 41 nA instead of 35 nA. The output
device is now 9.5 um long, and at an exact 260 nA input the ramp current is 35.2 nA at
typical, 34.2 nA at slow_cold and 36.7 nA at fast_hot.

2.3 Ramp bow from the reset switch
----------------------------------
A long reset switch leaked with a current that depends on its VDS and bowed the ramp by 3.5%
at fast_hot. Long NMOS devices leak more in this kit, so the switch is now 0.3 um / 0.13 um,
which leaks 0.27 nA and leaves a slope change of 0.13%.

2.4 Comparator offset collapse with a wide load
-----------------------------------------------
An NMOS load of 4 um / 2 um ran at a VGS of 85 mV (about 2.7 VT) and the first-stage gain
collapsed, so the built-in offset fell to 19 mV at fast_hot. The load is now 2 um / 4 um.

2.5 Comparator delay
--------------------
A large second-stage gate on the first-stage output and a slow second stage of 49 nA gave a
delay of 523 ns. A small 0.5 um / 1 um second stage with a short source brought it to about
150 ns. The delay is constant to within 6 ns between 0 V and 0.36 V common mode, so it cancels
in the code. Faster second stages reached 66 to 109 ns but moved the offset by 1.4 to 3 mV
between common modes and were not used.

2.6 Leakage with the enables low
--------------------------------
The first cells leaked 10 nA (comparator), 2.7 nA (mux) and 1.2 nA (ramp) at fast_hot with
every enable low, mostly through long or 0.15 um wide NMOS devices. Stacked minimum-length
NMOS, long PMOS and a switch in series with the second stage bring the three cells to 3.3 nA.

2.7 Bias current lost in the enable switch
------------------------------------------
A long PMOS enable switch in the comparator's bias input had only about 0.53 V of VSG at
slow_cold, and the bias sink fell 4% below its set current. The switch is now 1 um / 0.3 um.

2.8 Output glitch at comparator enable
--------------------------------------
The comparator output rose to the rail for 50 to 100 ns when its enable rose, because the
first-stage output charged before the mirror's diode node. A delayed enable (a weak long PMOS
into 96 fF of cap_cmim) now holds the output low for about 0.3 us. MOS capacitors failed in
that place, with too little capacitance below threshold and 4 nA of gate leakage in
power-down.

2.9 Ramp too fast after the reference was resized
-------------------------------------------------
The larger reference current of section 1.12 reached the ramp through its bias sink, and the
ramp spanned the reference in 258 counts at fast_hot, 327 at typical and 417 at slow_cold
(ground_crossing on the schematic), close to the lower limit of 256. The ramp's input diode
is now 8.6 um wide instead of 7.4 um, which gives 296, 375 and 479 counts.

3. Model, controller and flow
=============================

3.1 Parameter file refused by Icarus
------------------------------------
The model's first parameter reader took every line of a valid file as three words under
Icarus and stopped. Icarus reads the escape ``"\r"`` in a string literal as a plain r, so every
r counted as a blank. The blanks are now compared by their codes (9, 10, 13 and 32).

3.2 Word counts of $sscanf
--------------------------
A short ``$sscanf`` returned 2 under Icarus and -1 under Verilator on the same line, so the
reader that counted words by a third field passed in one simulator and refused every line in
the other. The reader now counts the words of each line itself.

3.3 Delayed assignments run at once under Verilator
---------------------------------------------------
Verilator warned (INITIALDLY) that it runs a non-blocking assignment with a delay as a
blocking one when its task is called from an initial block, so the model's first comparator
decision would have lost its delay. The first decision is now made by the always block that follows the parameter file's
ready flag.

3.4 Step delay taken ahead of the edge
--------------------------------------
The mux step was first timed from the comparator's internal output at half the supply. The
step register's own buffer switches earlier on the slow internal edge, so the mux had moved
before that instant at typical and fast_hot and the measure found no crossing. Both the
comparator's delay and the step delay are now taken at the buffered output, which the
controller sees.

3.5 Step register run at -40 C
------------------------------
The block run of the step register and mux failed its operating point at slow_cold. It now
starts from 0 V and ramps the supplies up in 100 ns, as the conversion bench does.

3.6 Ramp bow below the simulator's resolution
---------------------------------------------
The ramp's output resistance was first fitted as a resistance from its currents held at 50 mV
and 350 mV. They differ by only 0.01 nA of 34 nA (34 GOhm), close to the simulator's tolerance,
and a difference of the wrong sign would have had no resistance. The model now takes an output
conductance, which may be zero or of either sign, and the capacitance from the slope change
with an added 30 nA test current.

3.7 Model bench under a dead ramp
---------------------------------
With the ramp's cascode gate on the mirror's midpoint the ramp current fell to 2 pA. The
comparator and step runs then found no crossing and the bench stopped without a figure. The
bench now checks from the held currents and the capacitance whether the ramp can reach the
reference within 1,400 half periods, and if not gives the model's span as the overflow of
700 counts.

3.8 Doubled ramp current past the span check
--------------------------------------------
The model's first test of a doubled ramp current started from 30 nA, and at 60 nA the span was
500 half periods, under the controller's floor of 512, so every code read 255 with overflow.
The test now doubles 24 nA, which keeps both spans between 512 and 1,400 half periods.

3.9 Stale comparator delay under Verilator
------------------------------------------
The controller's bench failed 12 of 413 cases under Verilator and none under Icarus. The
model passed the comparator's delay to a task as an argument, and Verilator 5.046 used the
argument of the call before in the delayed assignment. The delay is now written out in the
assignment itself. Every pending output edge also carries its number, so a fall that
overtakes a slower rise when the comparator is switched off no longer leaves the output high.
Both simulators now give the same result for every case.

3.10 Verilator pragma in a comment
----------------------------------
A comment that began with the word Verilator stopped the Verilator build, because Verilator
reads such comments as its own pragmas. The comment was reworded.

3.11 Floorplan of the controller
--------------------------------
The controller synthesises to about 1,180 cells with 130 flops. A first floorplan of 120 um by
117 um stopped global placement at 131% utilisation. The die is now 240 um by 245.7 um with a
core of about 45% utilisation.

3.12 Wide output vector under d_cosim
-------------------------------------
The Verilator build with one 48-bit output vector gave wrong codes and stamps against Icarus
in a logic-only run. ngspice's Verilator shim tests each output bit with a 32-bit shift, so
bits 31 and up of a wider port are misread. The wrapper now has one input vector and two
24-bit output vectors, whose order the build checks in Verilator's header.

3.13 Reference off at the supply bench's operating point
--------------------------------------------------------
The first supply-rejection and noise figures were taken with the reference disabled. The
enable source was a PWL that starts at 0 V, and the operating point for .ac and .noise takes
its value at time zero, so vref sat at 22 mV at slow_cold (0.38 V expected). The enable now has
a DC value of the supply for the operating point and keeps its rising edge in the transients,
and the bench prints vref at the operating point. The supply rejection fell from a wrong 40 to
48 dB to 29 to 37 dB, in line with the line regulation of 20 to 28 mV/V.

3.14 Ramp slope lost across a reset
-----------------------------------
The capacitance run first kept the ramp's slope without the test current as a vector and used
it after ``reset``. The next transient opened a new plot in which that vector did not exist,
and the run stopped without a capacitance. The slope is now kept in a variable, which outlives
the plot.

3.15 Reference noise taken at the grounded mux
----------------------------------------------
The first reference noise of the comparator noise run was taken at the mux output, which
selects ground there, and read 6.4 uV against 141 uV at vref. It is now taken at vref, with the
mux and the comparator on it.

4. Review repairs
=================

4.1 Core current moving with the supply
---------------------------------------
vref moved 19.6 to 27.7 mV/V with the supply. An AC analysis of the reference at typical, with
each device's drain-conductance term taken against its current, showed the core current moving
about 72%/V, VBE about 20 mV/V, and the PTAT followers following their tails. The dominant term
was xmn2, whose drain follows vdda and whose gds/Id was 0.58 /V at L = 1 um; the loop between
MR and MB amplified it by about 2.3, since MR's VDS was only 36 mV with K = 2. A second term was
the divider's top follower, whose drain is also at vdda (gds/Id 0.27 /V at 8 um), which added
about 4 mV/V to vdiv beyond VBE/3. The pair is now K = 8 at L = 4 um with a cascode on xmn2
(gate on rgate), and the follower is two 8 um halves in series. The line regulation is 4.7 to
5.8 mV/V on the extracted reference (ref_supply at the three corners, in the clean-clone run of
commit d0f06b1).

4.2 Floating cascode gates in a scratch deck
--------------------------------------------
The first scratch runs of an ideal cascode on xmn2 and on the PMOS mirrors showed no gain or a
loss. The bias sources were named at the top level while the cascodes sat inside the
subcircuit, where the same names were new local nodes, so every cascode gate floated. With the
nodes declared global the ideal cascode on xmn2 alone brought vref to 6.2 mV/V.

4.3 Core current against the span's spread
------------------------------------------
Three attempts to bring the core current's mismatch spread, which the ramp's span follows,
down to the level that a span sigma of 4.5% needs were made on the schematic (ref_branches,
30 samples at typical), and none reached it:

- K = 8 with the cascode (the design above, with MR at 1.85 um): 6.2% against about 9% before.
  Runs with mismatch on one group of devices at a time gave 2.8% from xmp1 and xmp2, 3.2% from
  the generator (xmd1, xmd2, xmm1, xmm2, xmp4), 2.5% from MB, 1.7% from MR, 1.4% from xmp3 and
  1.2% from xmn1, xmn2 and xmn2c.
- Every core device at four times its area at the same W/L (xmp1 to xmp4 at L = 4 um, MB units
  2.2 um by 4 um, MR as four 3.7 um by 6.5 um devices, xmd1 and xmd2 at L = 2 um): 4.9%, but at
  196 nA. Widened for 314 nA, MR brought tc_ref to 81 to 95 ppm/C, because the PTAT followers
  move toward moderate inversion. With only xmp1, xmp2, xmp4 and the generator pair at four times
  their area and MR at 2.1 um (355 nA), the spread was 6.0%.
- MB at twice its length, for more gate drive on MR: 6.7%, with tc_ref at 65 to 108 ppm/C.

The design keeps the first attempt with xmm1 and xmm2 enlarged (6.6% at typical). The span's
sigma stays a pending row with its best figure.

4.4 Time step at start-up with the conditioned core
---------------------------------------------------
With the new core one mismatch sample of ref_branches at typical, and the typical tempco run at
-40 C with one divider size, stopped with 'timestep too small' in the npn13G2 about 0.2 us
after enable, while the kick drove vbe to 0.69 V. A 340 fF capacitor on vbe let those runs
finish, but it neither removed the overshoot nor has another electrical reason, so it was not
kept. The branch and tempco benches now limit the time step to 5 ns, and every sample completes.

4.5 Equal-L ramp mirror with unequal fingers
--------------------------------------------
With both sides of the ramp mirror at L = 10 um, the input at 12.75 um in two fingers against
an output of 1.5 um in one gave a current ratio of 7.6 instead of 8.5, from the narrow-width
effect (scratch run of the schematic). Both sides now have fingers of 1 um, 17 against 2.

4.6 Sinks leaving triode at the ramp's enable
---------------------------------------------
With the bias sinks as series pairs of 10 um by 10 um devices, their outputs left triode when
the ramp was enabled and kicked sgate by 0.9 mV, so the ramp current was still 1.1% high at
25.5 us, just after release, at slow_cold (scratch run of the schematic). Pairs of 8 um by 8 um
settle to 0.23% by 25.5 us and fully by 30 us.

4.7 Bias mirror unit at a longer length
---------------------------------------
The sink's PMOS mirror unit xmp5 at 8 um by 4 um in two fingers carried 4.9% more than xmp1,
from its longer L and narrower fingers. At 5.95 um by 3 um in one finger it is within 0.1% of
the former current.

4.8 Stalled sample read as a branch current
-------------------------------------------
A mismatch sample of ref_branches at fast_cold_wcs stopped with 'timestep too small' in the
npn13G2 at 1.196 us, and the voided run still printed min_branch_na = 1867 from the point where
it stopped. The branch bench now limits its time step to 5 ns (section 4.4), and the crossings
script ignores any run whose log shows an ngspice error.

4.9 Conversion figures that could not fail
------------------------------------------
At 1.1 of the reference a clip and an overflow both read 255 with an error of 0, and a failed
``meas`` would have kept an earlier value. The conversion bench now prints no code error without
``valid`` or with ``overflow``, and no figure of time or stamps without ``valid``. At 1.1 the
code reaches 255 through the forced step (n2 copied from n1), with no overflow.

4.10 Active current from the start edge
---------------------------------------
active_ua was averaged from ``start``, which includes the off wait before ``en`` rises. It is
now averaged from the rise of ``en`` at the macro's input to ``valid``, and read 5.258 uA
instead of 5.002 uA at half the reference, typical, before the reference's core changed.

4.11 Enable held at the corner's supply
---------------------------------------
The supply bench stepped vdda to 1.08 and 1.32 V while ``en`` stayed at the corner's supply.
``en`` now follows the stepped supply; the line regulation moved from 24.68 to 24.80 mV/V at
typical on the former core.

4.12 Header droop at the first size
-----------------------------------
The logic header at 4 um by 0.5 um with a 0.49 pF decoupling capacitor let the switched rail
drop by 240 mV at fast_hot while the two buffers on the comparator's output drew crowbar
current through the comparator's slow edge (scratch run of the macro's schematic). At 10 um
with 1 pF the drop was 137 mV.

4.13 Conversion stopped at the comparator's edge
------------------------------------------------
With the switched logic rail, conversions at typical and slow_cold stopped with 'timestep too
small' as the comparator's output passed slowly through mid-rail at its first edge (33.46 us
at typical), with a NaN in the npn13G2's thermal limiting. Which fractions stopped changed from
run to run. A 5 ns step limit, 100 Newton iterations per step, a smaller abstol and the
npn13G2 without self-heating stopped at the same point.
Moving the two buffers on the comparator's output to the always-on vddd, dropping the rail's
1 pF MIM decoupling capacitor, tying the isolated wells (section 4.16) and a voltage tolerance
of 0.1 uV each moved the failure to other fractions. The same runs went through with the
macro's logic on vddd as before (section 4.17). The conversion deck keeps the tighter voltage
tolerance, at about 45% more run time.

4.14 Kick stack weaker than stated
----------------------------------
The first description of the kick's stacked pull-down said that two short NMOS in series are
stronger than the single 0.15 um by 1 um device near the armed inverter's threshold. They are
weaker there (56 nA against 773 nA at a gate of 0.4 V at typical), so the threshold rises and
the kick lasts 4% (fast_hot) to 24% (slow_cold) longer on the extraction. The comments say so.

4.15 Schematic reference stopped at slow_cold
---------------------------------------------
With the former core, ref_startup on the reference's schematic at slow_cold stopped with
'timestep too small' in the npn13G2 at 2.31 us. The signed-off figure is on the extraction,
which completed; the schematic run was not mended.

4.16 Floating isolated wells in the extraction
----------------------------------------------
The n-well ring of each isolated p-well was meant to be tied to vdda, but the via landed beside
the ring's Metal1, so the extraction held each ring as a floating node with a 1e15 Ohm resistor
to ground, three of them once the divider's follower had two isolated wells. The via now lands
on the ring's bar, and the extraction has no floating well.

4.17 Switched logic rail withdrawn
----------------------------------
The sleep current, vdda and the macro's vddd with ``en`` low, read 192 nA at fast_hot against
the project's 50 nA, 164 nA of it from the macro's 21 kit cells on vddd. Three attempts at a
PMOS header that removes vddd from the step register and the buffers while ``en`` is low were
made, each after the review of the power-down (SOPRA design review, section 6):

- A header of 4 um by 0.5 um with 0.49 pF of MIM decoupling, with the step register and five
  buffers on the switched rail: the rail dropped 240 mV at the comparator's edge at fast_hot
  (scratch run of the macro's schematic).
- A header of 10 um with 1 pF and eight clamps: 28.8 nA of sleep current at fast_hot, but
  conversions at typical and slow_cold stopped with 'timestep too small' at the comparator's
  first edge (section 4.13).
- The same with the two buffers on the comparator's output on vddd and no decoupling: 40.6 nA
  at fast_hot, but conversions still stopped at that edge, and power_down at fast_hot stopped
  0.6 ns into the rising edge of ``en``, while the switched rail and every node of its cells sat
  near 0 V. Trapezoidal integration, a larger gmin, maxord 2, 1000 Newton iterations per step
  and a longer or shorter divider switch stopped there too.

The runs with the macro's logic on vddd went through at the same points. The switched rail is
withdrawn, the logic stays on vddd, and the sleep_current row stands pending with the figure
of the kept design. The divider's switch at 2 um by 1 um and the kick's stacked pull-down are
kept; they halve the powered-down vdda current at fast_hot.

4.18 Powered-down run stopped at slow_cold
------------------------------------------
In ``make crossings`` the power_down run at slow_cold stopped with 'timestep too small' in the
npn13G2 37.5 ns into the supply ramp, with the reference at zero current at -40 C. The stop was
first put down to the device's self-heating, but the model's thermal resistance gives
microkelvins at these currents, and the same kind of stop was shown numerical in the review of
the reference's core (SOPRA design review, finding 20): the npn13G2 is where the solver gave up,
not the cause. The powered-down rows bind at fast_hot, where the run completes; the crossing
record lists the run as stopped.

4.19 Model bench stopped on the repaired circuit
------------------------------------------------
In the clean-clone run of the repaired circuit the model bench's step run at typical stopped
with 'timestep too small' in the npn13G2 at the comparator's edge (29.2 us), and at fast_hot the
step run measured a step delay of -0.26 ns, since the mux now moves before the buffered
comparator output reaches mid-rail on the slower edge, which the model refused as out of range.
The step deck now has the conversion deck's voltage tolerance of 0.1 uV, and the model takes a
step delay down to -1 ns and steps the mux at its own comparator edge when the delay is
negative, an error of at most 0.26 ns. With these the model bench met its rows at the three
corners in signoff sim runs (model_span 384.5, 378.5 and 384 counts at typical, slow_cold and
fast_hot; model_agreement 1 LSB at typical, the model reading 26 against the transistors' 25 at
10% of the reference, at the row's limit); the whole of CI was not run again on them.

4.20 Operating points by the transient fallback
-----------------------------------------------
ref_tempco, ref_branches and ground_crossing took an operating point with ``en`` low before
their transients. In ref_tempco at the typical corner the point at -40 C failed gmin and source
stepping and was found by ngspice's transient fallback, which leaves the state of the powered
reference's zero-current loop and of the comparator's stages undefined at time zero. The three
benches now start from 0 V with ``uic`` and power their supplies up in 100 ns, as the conversion
does, and ground_crossing raises ``en`` after the supplies. No run of the three needs an
operating point any more. Their figures did not move: tc_ref 23.444, 39.572 and 47.067 ppm/C
and the smallest branch 300.7, 295.9 and 259.8 nA at typical, slow_cold and fast_hot, and the
ground crossing 4,188 ns and 384.53 counts at typical, the same as from the fallback (signoff
sim of each bench, commit 9132235, extracted reference except ref_branches). With the enlarged
mirror units (section 4.22) the clean-clone run of commit 26e27e7 noted the same fallback in
ref_startup and in the line regulation transients of ref_supply at slow_cold, whose operating
points were taken with ``en`` low. Both now start their transients from 0 V with ``uic`` and a
supply ramp of 100 ns, and ref_supply keeps its operating point with ``en`` high for .ac and
.noise, which converges by gmin stepping. The start-up settles in 4.441, 3.772 and 5.211 us at
typical, slow_cold and fast_hot against 4.438, 3.766 and 5.208 us from the fallback, sigma_ref
is 2.398 mV over 30 samples as before, and the line regulation is 4.092, 4.483 and 4.038 mV/V
against 4.092, 4.483 and 4.042 mV/V (signoff sim, extracted reference).

4.21 Comparator offset sweep in every mismatch sample
-----------------------------------------------------
ground_crossing ran, after the ramp, a static sweep of 175 us that measures the comparator's
offset and delay against common mode. No row reads those figures, but the sweep ran in each of
the bench's 93 runs (30 mismatch samples at each of the three corners and the three nominal
corners) and took 33 of its 52 s of CPU time, about 51 CPU minutes of each CI run. The sweep is
now its own bench, comp_delay, run at the three corners, whose offset and delays are printed
rows, and ground_crossing keeps the ramp run alone (19 s at typical). The crossing and span
figures are the same in both (signoff sim at typical, commit 9132235).

4.22 Smallest branch spread at the fast crossings
-------------------------------------------------
The smallest branch, the second PTAT follower's input side xa2, had a sigma of 28.7 nA (10.6%)
at ff, 1.08 V, -40 C with wcs passives, so its mean less three sigma was 182.9 nA against the
specification's 200 nA, and 198.5 nA at fs, 1.08 V, -40 C and at ff, 1.08 V, 85 C. Runs of
ref_branches with 30 samples and the kit's mismatch switched off (``mm_ok=0``) on every device
but one group gave the shares of xa2's sigma at the first of these: the core 8.9% (xmp1 alone
5.6%, since its threshold moves every copy of pgate), the generator pair and its mirror 4.2%,
MB 3.6%, the other PMOS copies of the core 2.9%, MR 2.4%, xmn1, xmn2 and the cascode 2.2%, the
tail mirror 1.7%, the split mirror under the pair 1.8%, and the pair, the first follower and the
divider under 0.1% each (schematic, commit 0fc4f54). Every branch at core level spread by 9 to
11%, so scaling the followers alone would have moved the smallest branch elsewhere. The PMOS
mirror units are now four times their area at the same W/L (8 um by 4 um), the generator pair
four times (xmd1 10 um by 2 um, xmd2 ten of those), and MB sixteen units in four strings of
four at the former W/L. At the three CI corners and the five crossings the smallest branch now
has mean less three sigma of 218.2 to 286.4 nA and no sample under 231 nA (SOPRA crossing
corners, section 3). The ramp current spreads less with the core, and the span's sigma at typical fell
from 4.77% to 3.93% (ground_crossing, 30 samples, extracted reference, branch commit a5c2746).

4.23 Larger split mirrors against the zero-TC point
---------------------------------------------------
The split mirrors xm1a:xm1b and xm2a:xm2b at 8 um by 8 um, with the PMOS mirror units at four
times their area, raised tc_ref at fast_hot from 57.3 ppm/C to 93.0 ppm/C, and at 8 um by 4 um
in two fingers to 150.0 ppm/C (ref_tempco on the schematic, scratch sizes). xmm1 and xmm2 at
16 um by 8 um added 10 ppm/C there. These mirrors carry under 2% of the smallest branch's
spread each, so they keep their sizes.

4.24 MB's units against the zero-TC point and the core current
--------------------------------------------------------------
Sixteen MB units at 1.1 um by 2 um, the former W/L, raised tc_ref on the schematic to 32.6, 32.8
and 63.1 ppm/C at typical, slow_cold and fast_hot against 25.5, 37.6 and 55.3 ppm/C with four
units. Units of 1.0 um brought it back to 24.6, 39.4 and 46.2 ppm/C, but lowered MB's W/L by 9%
and raised the core current by 11.5%, and the macro then drew 6.0 to 6.07 uA at typical against
the specification's 6 uA (SOPRA design review, finding 34). A scan of the unit's length at the
former W/L (ref_tempco and ref_branches on the schematic) gave 29.6 ppm/C at typical with
1.21 um by 2.2 um and 27.4 ppm/C with 1.32 um by 2.4 um, with fast_hot still at 63 ppm/C, and
lowered the reference's current by 5% and 10%. No length kept the current within 1%, so the
units are 1.1 um by 2 um. On the extraction tc_ref is 30.2, 34.5 and 54.5 ppm/C (signoff run
of the drawn reference, branch commit 8d820fb).

4.25 Sixteen MB units in the widest row
---------------------------------------
The sixteen MB units placed in the row of the sinks and the core's NMOS widened the drawn
reference from 187.3 um to 226.7 um. In the shorter row of the PTAT mirrors and pull-downs the
cell is 180.7 um by 148.2 um, with DRC and LVS clean.

4.26 Clock path holding most of the conversion's time points
------------------------------------------------------------
The conversion bench fed its 8 MHz clock through 1 kOhm into a kit buffer whose output the
controller's bridge read, although nothing in the macro takes the clock. In 6 us of the deck at
typical (scratch copies of commit 0fc4f54, former settings) the run took 5,351 accepted time
points and 41.9 s with the buffer, 3,158 points and 15.0 s with the bridge on the source's RC
node (1 kOhm into 5 fF), and 817 points and 4.0 s with the clock held low. With KLU and a charge
tolerance of 1 fC (sections 4.27 and 4.28), a conversion at typical and 0.5 took 50,221 points
and 212 s of CPU with a 5 fF pin, against 24,555 points and 104.5 s with none, at the same
stamps, since the solver followed the 5 ps time constant to 0.1 uV after every corner of the
clock. The bridge now reads the 1 kOhm pad unloaded, as it reads the reset pad, so the clock
keeps its 2 ns edges and its source impedance. A conversion costs 104 to 120 s of CPU against
571 to 585 s before.

4.27 Conversion stopped at slow_cold and 0.27 of the reference
--------------------------------------------------------------
With the buffered clock, gear, reltol 1e-4 and vntol 1e-7, the conversion at slow_cold with the
input at 0.27 of the reference stopped with 'timestep too small' at 80.24 us in the divider's
npn13G2, at the comparator's third edge, on every run. Scratch runs of that deck, one change at
a time, gave the results in the following table (CPU seconds of one conversion; wall seconds
where marked).

.. list-table::
   :header-rows: 1

   * - Clock and solver
     - slow_cold 0.27
     - Other cases
     - Time
   * - kit buffer, default solver
     - stops at 80.24 us
     - typical 0.5, fast_hot 0.9, slow_cold 0.13 complete
     - 608 to 726 s wall
   * - kit buffer, npn13G2 without self-heating
     - stops at 45.63 us
     -
     -
   * - kit buffer, trap, vntol 1e-7
     - completes, -0.12 LSB
     -
     - 485 to 526 s wall
   * - kit buffer, trap, default vntol
     - stops at 32.87 us
     - fast_hot 0.9 ends with stamps out of order, a false conversion
     -
   * - kit buffer, KLU
     - completes, -0.12 LSB
     - six others complete with the default solver's codes
     - as the default solver
   * - kit buffer, vntol 1e-8 or chgtol 1e-16
     - completes, -0.12 LSB
     -
     -
   * - kit buffer, minimum Schmitt-trigger output in the comparator
     - completes
     - slow_cold 0.13 stops at 39.09 us, fast_hot 0.41 and 0.9 read code 0, typical 0.008 ends
       with stamps out of order
     -
   * - RC node, default solver
     - completes, code 69
     - typical 0.5 and 0.008, fast_hot 0.9, slow_cold 0.13 complete, same codes
     - 176 to 181 s
   * - RC node, KLU
     - completes, code 69
     - 18 sweep runs at typical and slow_cold all within 1.5 LSB
     - 170 to 174 s
   * - RC node, KLU, chgtol 1e-16
     -
     - typical 0.5 completes, code 128
     - 262 s
   * - RC node, KLU, chgtol 1e-15
     - completes, code 69
     - 36 sweep runs all within 1.5 LSB
     - 196 to 212 s
   * - unloaded node, KLU, chgtol 1e-15 (kept)
     - completes
     - 36 runs of ``make sweep`` all within 1.5 LSB (SOPRA conversion
       sweep)
     - 104 to 129 s

The lighter clock changes every time step of the run, so its completing shows only that the stop
was numerical. KLU is kept because it took this conversion through with the buffered clock too,
and ran 1 to 6% faster. The charge tolerance is kept for section 4.28, at 24% more run time than
KLU alone. Both are set in the transient decks that need them (the conversion's circuit, the
comparator edge bench and the model's step deck), not in the configuration's options, because
KLU breaks ``.noise``.

4.28 Step register switched within one time step
------------------------------------------------
In the first comparator edge runs with the configuration's settings alone, a flop of the step
register switched at typical within one 0.85 ns time step as comp rose through mid-rail at the
ground crossing, with the step clock low before and after. The real clock edge 1 ns later stepped
the register again, and the mux went from ground to the reference, skipping the input. vntol
1e-7 gave the same. At fast_hot, with KLU, the second flop switched 13.4 ns after the clock edge
in a 0.35 ns step, and the register ended past the reference. With chgtol 1e-15 or 1e-16, with
or without KLU, each flop switched 0.15 to 0.17 ns after a rising clock edge and at no other time.
The default charge tolerance of 10 fC lies above the charge of a kit cell's internal node (about
1 fF at 1.3 V), so the error control lets the step grow across those nodes. The conversion
decks, the comparator edge bench and the model's step deck now set chgtol 1e-15.

4.29 Model step deck's mux ahead of the comparator output
---------------------------------------------------------
With the former settings the model's step deck at fast_hot measured a step delay of 0.17 ns,
with vin 22 mV below its level at comp_out's mid-rail, so the mux had started to switch before
the comparator's output got there. With chgtol 1e-15 and KLU the delay is 0.88 ns with vin
undisturbed, 1.14 ns at typical (1.16 ns before) and 1.75 ns at slow_cold (1.77 ns before). The
negative step delay of section 4.19 was probably of the same kind.

4.30 Comparator's o1 turning back at the ground crossing
--------------------------------------------------------
The step register steps the mux as soon as comp passes its clock buffer's threshold, so at the
ground crossing o1 turned back at 0.47 V at typical before it reached 10% of vdda. The comparator
edge bench takes its rising output edge at the input's crossing and its falling edge at the step
to the reference, where o1 reaches 10% first at the three corners.

4.31 Analysis time read as CPU time
-----------------------------------
ngspice's "Total analysis time" reads wall-clock time on these machines: two runs of a small deck
on one core printed 151 s each for 58 s of user time. The sweep record labels its run time as wall
clock, and the CPU figures of these sections come from each ngspice process's user and system
time.

4.32 Step limit of the tempco bench
-----------------------------------
ref_tempco limited its time step to 5 ns because the npn13G2 stalled at start-up under mismatch
(section 4.4). With a limit of 20 ns, sample 17 of 30 at typical stopped with 'timestep too small'
in the npn13G2 at 1.38 us, during the kick, and with KLU sample 29 stopped there instead. With a
charge tolerance of 1 fC and the 20 ns limit, all 30 samples and the three corners complete with
the same figures (tc_ref 30.24, 34.475 and 54.46 ppm/C, tc_ref_mismatch 21.78 to 43.34 ppm/C over
30 samples), in 29 s of CPU a run against 55 s (signoff sim on the merged design, extracted
reference). The bench now sets chgtol 1e-15 and keeps the 20 ns step.

4.33 Error before calibration against an earlier design's stamps
-----------------------------------------------------------------
The conversion bench computed the error before calibration against fixed stamps of an earlier
design (n0 68 and n2 - n0 749 half periods), where the typical corner gave 70 and 769, so the
printed error at half the reference read 3.93 LSB at typical, where a converter set to its own
design point reads about 0. The fixed stamps are now this design's at the typical corner, n0 69
and n2 - n0 767, which every fraction of ``make sweep`` at commit bd261cf gave.

5. Repairs of the model, the controller and the record
======================================================

5.1 Model span typed for a dead ramp
------------------------------------
The comparator and step decks of the model bench took their crossings from the ramp itself, so
a ramp that could not reach the reference left them without a figure. The bench then printed a
span of 700 counts without running the model. Both decks now hold the ramp in reset and drive
the comparator's input through a probe source in series with the held ramp, rising at 8 mV/us,
the ramp's slope at typical. The step deck clears its step register from a separate buffered
line released at 25 us. All four block runs now complete whatever the ramp does, the model
always runs, and the span is the model's own ground-to-reference time. With the planted ramp
fault at typical (signoff sim of the model bench on a patched copy, schematic cells and
extracted reference) the held currents read 0.14 nA, the model's reference crossing comes
14.2 ms after release, and model_span reads 105,279 counts. The ramp's own slope is 8.3 and 7.6 mV/us
at slow_cold and fast_hot, within 5% of the probe's.

5.2 Start level from the level shortly after release
----------------------------------------------------
The first form of the new start level read the ramp 1 us after its release in the capacitance
deck and solved the ramp equation back to the release. It gave +0.77 mV where the time to
50 mV had given -0.31 mV, and the model's n0 came 2 half periods before the transistors' (67
against 69 at typical). Read 4 us after release, about where the ramp crosses the comparator's
offset, it gave +1.02 mV and still 2 half periods. The capacitance deck released its ramp 3 us
after enable, where a conversion releases it after 24 us, and the ramp's bias had not settled.
The deck now follows the conversion's sequence, enable at 1 us and release at 25 us. The start
level then reads -0.25 mV, and the model's stamps at 10, 50 and 90% of the reference are 69,
146 to 758 and 835 half periods against the transistors' 69, 146 to 759 and 836 (signoff sim of
the model bench at typical, schematic cells and extracted reference).

5.3 Step delay at slow_cold
---------------------------
The model bench gave a step delay of 1.76 ns at slow_cold against 0.19 ns at the other corners
in the run that wrote the model's test parameter files. The step deck with a 0.5 ns step limit
(scratch runs of the schematic cells and the extracted reference) gives the same figures as
with the bench's 10 ns limit: 1.14 and 1.14 ns at typical, 1.76 and 1.76 ns at slow_cold, 0.88
and 0.87 ns at fast_hot, in 234 s of CPU against 21 s. The delay is therefore no time-step
artefact: it is the path from the buffered comparator output through the step register's
clock gate, flops, decode and delay cells to the mux, which at ss, 1.08 V and -40 C is about
1.5 times as slow as at typical. The 0.19 ns stood in the model's test parameter files, copied
on 2026-12-25 from a run of an earlier deck, and no deck of this design gives it. The bench
keeps the 10 ns limit, and the test parameter files are copied again from this design's runs.

5.4 Model test set without an offset
------------------------------------
The model's tests used a comparator with no offset and no delay, which crosses ground at the
release. With the controller's early-stamp rule that conversion ends in overflow, as it
should. The test set now has 30 mV of offset and 130 ns of delay at both levels, which cancel
in the code as a working comparator's do.

5.5 Planted layout fault that crashed the build
-----------------------------------------------
The planted LVS fault was a list of vias to leave out and a branch for it in the layout
script. Its first replacement, the strip loop of every MOS one strip short, stopped the script
with a KeyError on ibias_ramp, whose every pin it had removed, and a crash is no catch. The
fault is now the trunk loop starting one level late, which builds, leaves out the Via2 of each
trunk's lowest track, and fails LVS with 83 nets in the layout against 56 in the schematic
(signoff run of sopra_ref.toml with only LVS, on a patched copy).

6. Redraw of the reference's layout
===================================

6.1 Layout script that exited 0 without a GDS
---------------------------------------------
The layout script stopped on a table error by raising SystemExit with a message. KLayout's
``-r`` runner then ended with exit status 0 and wrote no GDS, so ``make layout`` would have
gone on. The script now prints the message to stderr and calls ``sys.exit(1)``, which KLayout
passes on.

6.2 Narrow PMOS read from its diffusion outline
-----------------------------------------------
The check of each drawn device against the schematic read the finger width from the Activ
outline, and stopped on kick.xmtp: 0.3 um drawn against 0.15 um. The PCell widens the diffusion
at the contacts of a finger under 0.3 um. The check now reads the channel, Activ under
GatPoly.

6.3 Isolated wells drawn too close
----------------------------------
With the space between isolated wells left out of the row's advance, the three divider wells
sat 0.6 um apart, and DRC gave 6 markers of NW.b (0.62 um) and 2 of NBL.b (1.5 um). The row
again advances by the 2.6 um between buried layers after each isolated well.

6.4 One body tap for a wide isolated well
-----------------------------------------
The own LU.b check found one N+ area beyond 20 um of a tie: the left dummy of xml's well, whose
only body tap was at the well's right, 36 um away. No ptap strip of another row reaches that
well. Each isolated well now has a body tap at both sides.

6.5 Planted start-up fault that no longer applied
-------------------------------------------------
The planted fault kick_gate_grounded carried a second hunk for the layout script's typed device
table. Once the script took its nets from the schematic that table was gone, the hunk failed
to apply, and the faults check of the first clean-clone run ended in an error, which is no
catch. The patch now grounds the gate in the schematic alone, and the layout follows it;
ref_startup fails under it at typical with 28 us against 25 (signoff run of sopra.toml with
only faults, on the redrawn cell).

7. Repairs of the drawn reference
=================================

A reading of the drawn reference's script, GDS and extraction found a latch-up tie out of
reach, couplings that the checks did not count, and statements of the datasheet that the GDS
did not bear out. Figures are from ``make build/layout/sopra_ref.gds``, ``scripts/layout_rules.py``
on that GDS and its extraction by ``signoff extract``; the former figures are from the GDS of
commit f753779.

7.1 npn13G2 without a substrate tie, passed by the own LU.b check
-----------------------------------------------------------------
The divider's row holds isolated p-wells and the npn13G2 and so gets no tap strip, and the npn
PCell's own p+ ring has no contacts. The nearest contacted substrate tap was 27.7 um from the
npn's collector. The own LU.b check counted any contacted pSD tap outside NWell, so the body tap
of xml's isolated p-well, on nBuLay, passed the collector. The npn now has a ptap ring of its
own, tied to vss through the channel above it. The check counts, for N+ on the substrate, only
taps on the substrate, and for N+ in an isolated p-well only the taps of that well; a known-answer
case of substrate N+ whose only tap in reach is in an isolated p-well gives one violation (none
before). On the former GDS the check now reports the npn's collector; on the new one, none.

7.2 Switched divider supply on the analog trunks
------------------------------------------------
divider.top, which en_b switches through xms in row 0, reached the follower in row 6 by a
left-hand trunk beside the analog ones: 2.99 fF to pgate, 1.72 fF to iref.ngate and 1.65 fF to
ptat.mirror1. The coupling check's enable class did not hold it, and read 0.024 fF. divider.top
now rises on a right-hand trunk between en and vdda and takes the lowest track of the channel
above row 6, under vdda, and the check counts it as an enable net.

7.3 Switched supply's track across the vdiv stubs
-------------------------------------------------
With divider.top routed to the right, its track above row 6 ran from the follower's well, then
the leftmost of the three, across the wells of xmu and xml, and crossed their vdiv stubs:
0.75 fF from divider.top to vdiv, above the 0.5 fF of enable_coupling. The follower's well is
now the one beside the npn (xml, xmu, xmf from the left), so the track crosses only the
follower's and the npn's stubs; divider.top to vdiv is below 0.01 fF. The divider's group keeps
one well pitch between members.

7.4 Bias outputs on neighbouring tracks
---------------------------------------
ibias_comp, ibias_ramp, casc2 and sgate ran on neighbouring tracks at the 0.6 um pitch:
ibias_comp to ibias_ramp 9.73 fF, to sgate 7.95 fF, ibias_ramp to casc2 7.53 fF, casc1 to casc2
13.06 fF. vss tracks now run between the ramp's branch (ibias_ramp, casc1) and the comparator's
(ibias_comp, casc2) and between them and sgate, and a vss trunk between the casc1 and casc2
trunks. That left 0.54 fF from ibias_ramp to sgate, from xmc1's drain facing xmc3's source in
row 5; a dummy now sits between them. The check prints bias_coupling_ff: 0.222 fF, ibias_comp to
cgate, the gate of its own cascode (13.058 fF on the former GDS).

7.5 pgate beside the kick's tracks
-----------------------------------
pgate ran on the track beside kick.kick1 in the channel between rows 1 and 2 (1.29 fF), and
beside divider.top between rows 0 and 1, where the datasheet said that no analog track lies
beside an enable track. A vss track now runs on each side of pgate where the kick's tracks are.
The next pgate coupling, 0.308 fF to kick.kick2, came from xmka's drain facing xmkb's source in
row 1; xmka is now at the row's end. pgate is counted among the analog nets of the coupling
check, whose largest pair is 0.084 fF, pgate to en_b.

7.6 Layout statements that the GDS did not bear out
----------------------------------------------------
The datasheet gave every matched group at 0.000 um while the divider's group, listed in its own
table, was not reported (its members 44.6 um apart), and gave the pgate bank's second row as the
first turned by 180 degrees, where it is the first mirrored: the order reversed, each finger the
same way up. The layout script now reports the divider's group with an allowance of its own,
45 um, one well pitch, and the datasheet's text gives the mirror and the nets that each coupling
figure covers.


8. Layout of the comparator
===========================

8.1 Drawn comparator slower than its schematic
----------------------------------------------
The first floorplan of sopra_comp placed the second stage and the clamps of d2 and o1 in the
enable rows at the bottom of the cell, so d2 rose on a trunk through every channel. The
extraction gave d2 43.7 fF and o1 16.3 fF of wiring, where the schematic had estimated 2 fF
each, and the delay from inp passing the offset to out was 449 ns at typical on a 7.2 mV/us
ramp, against 103 ns for the schematic. With the second stage on the load row and empty levels
beside d1, d2, o1 and out, the extraction gave d2 13.9 fF, o1 12.6 fF and d1 17.0 fF, and the
delay in the macro's comp_delay was 278.1 ns at typical, against 105.4 ns for the schematic.

With that delay the conversion missed range_limits at typical: -2.048 LSB (code 0) at 0.8% of
the reference and 1.56 LSB at 99% (signoff sim of the conversion bench at commit 45e12cb).
After the ground crossing the mux steps to the input, and an input 2 LSB above ground needs the
comparator to fall and rise again. After 278 ns the ramp was already 2.1 mV past the trip, so
the comparator never fell and the controller copied the stamp. On the extraction, taking out
the wiring of d2 alone took 93 ns off the delay, that of o1, out and cs_s 111 ns, and that of
d1 20 ns.

The fix came in two steps. The floorplan now puts the second stage over the middle of the
load. d1 and d2 rise from the channel under the load to the one above it on trunks inside the
cell, over the load's first drain of each net, and the drains of XMinn and XMpd2 lie on d2's
trunk. Devices drawn upside down (XMpd2, XMinvn, XMsrc and XMpo) put every o1 pin into the
channel between the second stage's rows, so o1 needs no trunk. The extraction then gave d1
11.9 fF, d2 5.8 fF, o1 3.8 fF and out 4.3 fF, and a delay of 155.9 ns at typical. XMsrc then
went from 0.2 um to 0.4 um wide (about 250 nA at typical), which slews o1 twice as fast, and
XMcs from L = 1 um to 0.5 um, which halves its gate on d2 and doubles its pull. A wider XMcs
(1 um at L = 1 um) was slower, 164 ns, from the larger gate on d2. The delay is now 112.7 ns at
typical, 97.0 ns at slow_cold and 129.3 ns at fast_hot, and range_limits and range_ends are
met at the three corners. The built-in offset rose by about 1.5 mV, to 35.50 mV at typical, and
the delay change between ground and the reference from 8.5 ns to 24.8 ns at typical, 0.13 LSB.

8.2 Offset moved by the unit fingers
------------------------------------
Writing the matched devices as unit fingers (ng, so XMinp is two fingers of 3 um in place of
one of 6 um) raised the schematic's offset from 31.64 mV to 33.76 mV at typical, in a slow
sweep of the comparator alone. The model takes each finger's width, so the figure now follows
the drawn fingers. Which device moves it was not separated. The wire loads' removal alone left
it at 31.63 mV.

8.3 Comparator edges without an o1 edge on the extraction
---------------------------------------------------------
With the first cut's extracted comparator in the macro, o1 fell only to 0.456 V at the input
crossing before the mux stepped to the reference and turned it back. comp_edge timed o1 from
90% to 10% of vdda, so its measures found nothing and every comp_edge row gave no value. The
output still reached 1.176 V and the mux stepped. The second cut of section 8.1 closed it at
typical, where o1 now falls to 0.017 V. comp_edge now times o1 from its rail to half vdda, the
output inverter's trip, in both directions, and prints o1's lowest level as a row of its own,
so that an o1 that turns back early is shown rather than left unmeasured.

9. Layout of the ramp
=====================

9.1 Top plate via on a sliver of Metal4
---------------------------------------
The first drawing of the folded ramp failed DRC four times at the capacitor's top plate via
(M4.c, M4.d, V4.c and V4.c1). The vramp track lay 0.15 um above the via's landing, so the
Metal4 between them was a sliver: the shared drawing helpers assume that a pin coming down
lands above its track. An empty track level at the top of that channel moved the vramp track
below the via, and the cell passed.

9.2 Planted ramp fault on the schematic alone
---------------------------------------------
The planted fault ramp_cascode_gate moved the output cascode's gate in the ramp's schematic
only. Once the macro's benches simulate the ramp's extraction, a schematic change no longer
reaches them, and the fault would have passed unseen. The layout script takes its nets from the
schematic, so the fault now rebuilds the drawn ramp, and a second hunk gives the mirror's
midpoint a track in the channel where the cascode's gate lands. model_span reads 1.8e7 counts
under it at slow_cold (signoff sim of the model bench on a patched copy).

10. The macro on three extracted cells
======================================

10.1 Powered-down run stopped at slow_cold with the extracted cells
--------------------------------------------------------------------
With the extractions of the drawn reference, comparator and ramp, ``make crossings`` stopped the
power_down run at slow_cold with 'timestep too small' 29.84 ns into the 100 ns supply ramp. The
message named the divider's npn13G2, and the log reported 'The temperature limiting function
received NaN' just before the stop. This is the stop of section 4.18. Its cause lies in the
bench, not in the circuit.

The supplies rose as straight ramps from 0 V (uic), with every current near zero, so every node
followed vdda through capacitances and the truncation error was zero. The time step therefore
doubled at each point: 0.1, 0.2, 0.4 ... 6.4 ns, then 10, 10.64, 11.92, 14.48, 19.6 and
29.84 ns. The next step, 20.48 ns, was to end at 50.3 ns and carried the supplies from 0.32 V
to 0.54 V. Over that interval the macro's buffers and the step register's flops power up:
their internal nodes leave the supply's proportion and swing to the rails (seen in a run with
a 1 ns limit on the step). Newton failed on that step, and every shorter step from 29.84 ns
failed too, down to 2.5e-19 s, where the run stopped naming the npn13G2.

The following settings were each added to a scratch copy of the deck at slow_cold and failed at
the same 29.84 ns: chgtol 1e-15, KLU, vntol 1e-7, and all three together (the conversion
decks' settings of sections 4.27 and 4.28). Trap completed the run. A global step limit of 20,
15, 10 or 5 ns took the first microsecond through. The stop depends on where the doubling
lands. With straight ramps as a parameter, slow_cold completed at 20, 50, 200, 500 ns and 1 us
but stopped at 100 ns. slow_fast_cold completed from 20 to 500 ns, but with a 1 us ramp it
stopped at 173.2 ns, when a 164 ns step carried the supplies from 0.19 V to 0.36 V.

The vdda source now has a vertex every 5% of its ramp, on the same straight line. The ramp time
is the parameter ``supply_ramp``, 100 ns by default, and the other supplies and the reset level
follow it. Each vertex is a breakpoint, so no step is longer than 5% of the ramp, and the step
restarts short after each breakpoint. The waveform, the measurements and their times are
unchanged. No circuit was changed.

The results of the mended bench, with ``--samples 0``, are given in the following table (nA).

=============== ================ ======== =========== ========
Corner          Ramp times       off_na   vddd_off_na sleep_na
=============== ================ ======== =========== ========
typical         100 ns           0.555    2.865       3.42
slow_cold       20 ns to 1 us    0.2156   0.1293      0.3449
fast_hot        20 ns to 1 us    14.655   164.37      179.02
fast_hot_low    100 ns           12.948   133.90      146.85
fast_cold_wcs   20 ns to 1 us    0.4280   2.0965      2.5246
slow_hot_bcs    100 ns           1.3752   2.3429      3.7181
slow_fast_cold  20 ns to 1 us    0.2889   0.6689      0.9578
fast_slow_cold  20 ns to 1 us    0.2673   0.5494      0.8167
=============== ================ ======== =========== ========

The ramp times were 20, 50, 100, 200, 500 ns and 1 us. Every run completed, and every figure
stayed within 0.1% of its corner's value over the ramp times. At fast_hot, the configuration's
values (off_current 14.6555 nA, sleep_current 179.02 nA, vddd_off_na 164.365 nA) are identical
before and after the change. Each run takes 12 to 16 s of CPU.

10.2 Planted faults whose layout builds ran side by side
--------------------------------------------------------
Once the ramp's planted fault rebuilt the drawn ramp (section 9.2), two planted faults of
``signoff/sopra.toml`` rebuilt a layout with KLayout, and signoff builds its faults side by
side. In the clean-clone run of commit 97c6d10 the start-up fault's build stopped with
FileNotFoundError for ``/tmp/via_stack_code_pre.py``: while it loads, the kit's PCell library
writes each preprocessed module under a fixed name in the temporary folder, runs it and removes
it, so the other build had removed the file first. A build that fails is no catch, and the
faults check failed. Each fault's build, and each cell's rule in the Makefile, now gives KLayout
a temporary folder of its own through TMPDIR.

10.3 Error before calibration against the schematic cells' stamps
-----------------------------------------------------------------
The conversion bench prints the error before calibration against fixed stamps of the typical
corner, n0 of 69 and n2 - n0 of 767 half periods, taken from make sweep at commit bd261cf with
the comparator and the ramp as schematics. On their extractions the typical stamps are n0 78
and n2 - n0 774 at every fraction of make sweep at commit 964090b, and raw_error_90 read
5.24 LSB at typical in the clean-clone run of commit 97c6d10, where it should read about 0. The
bench now holds the stamps of commit 964090b.

11. The logic supply apart from vdda
====================================

11.1 Reference dead with vddd under vdda
----------------------------------------
Every corner set vddd equal to vdda, so no bench ran the two supplies apart. At fast_hot with
vdda 1.32 V and vddd 1.08 V, the reference never started (vref 0.053 V 27 us after en in
power_down), the comparator never crossed ground, and the controller ended with overflow. The
enables en and en_ramp came from kit buffers on vddd and swung only to vddd, but they drive PMOS
gates whose sources are at vdda: the pull-up xmup on the reference's shared PMOS gate line, the
kick's NAND and inverter, and XMoff on the ramp's mirror gate and the comparator's bias. With
0.24 V from source to gate, xmup at ff and 85 C held the gate line up against the core, and the
core kept its zero-current state (``signoff sim`` of commit b2d79b1 on the extracted reference,
comparator and ramp).

In a scratch copy of commit b2d79b1 with the two buffers moved to vdda and nothing else
changed, the conversion was right again (code error -0.4 LSB at fast_hot with vddd 1.08 V), but
the two kit cells' leakage raised the powered-down vdda current there from 33.18 to 45.10 nA,
close to the limit of 50 nA, and with their inputs at vddd's level the active vdda current read
6.23 uA, against 5.36 uA with the shifters below. Each enable now passes a level shifter to
vdda, ``sopra_shift``: its input complement is made on vddd, a cross-coupled pair of long PMOS
loads and stacked short NMOS pull-downs latches on vdda, and an inverter on vdda drives the
enable. The NMOS gates see at least 1.08 V, so the pair switches with vddd at either end of its
range.

11.2 Shifter latch undecided while vddd is missing
--------------------------------------------------
The first cut of the shifter had no defined state while vddd was at 0 V, since all four of
its pull-downs were then off. When vdda rose first, the latch settled by leakage and coupling.
Over a 1 ms vdda ramp it raised en and en_ramp at tt, 85 C and at ff, 27 C and started the
reference without the controller, and with 12 mismatch seeds at tt, 27 C it did so in seven.
Some of those runs stopped with 'timestep too small' at the divider's npn13G2 while the
reference started during the ramp. At ff, 85 C over 10 us it left the latch's node halfway and
the output inverters conducted. The power_order bench, with the first cut, reads 11,165 nA at
fast_hot.

A detector on vdda now follows vdda while vddd is missing, through two stacked 8 um PMOS whose
gates are on vddd, and an NMOS clamp then holds the latch's output node low. Once vddd is up, an
NMOS on vddd pulls the detector down. With vddd 0.24 V under vdda the stacked PMOS still conduct
a little, 1.5 nA for each shifter at fast_hot. The mended shifter held en and en_ramp under 1 uV
and vdda under 19 nA in every case of the first cut's runs (the decks of SOPRA design review,
section 10, on the schematic cells), and power_order reads 18.2 nA at fast_hot. power_down at
the six crossing corners of ``make crossings``, with vddd at 1.08 V and at 1.32 V, started the
reference at each of them and read at most 13.7 nA of powered-down vdda current.

The results, from ``signoff sim`` of the conversion and power_down benches on the extracted
reference, comparator and ramp, with the shifters of commit b9ef059, are given in the following
table.

=============================== ============ ========== ========== ==========
Case                            code error   span       first code off_na
=============================== ============ ========== ========== ==========
fast_hot, vddd 1.08 V, before   no code      none       none       33.18 nA
fast_hot, vddd 1.08 V, after    -0.4 LSB     393        85.21 us   37.11 nA
slow_cold, vddd 1.32 V, after   -0.4 LSB     372.5      81.46 us   not run
=============================== ============ ========== ========== ==========

The step register's selects still reach the mux's inverters on vdda at vddd's level, and at
fast_hot with vddd 1.08 V they take 19 nA of the 37.11 nA. The rows whose names begin with
split, and order_current, keep these cases in ``signoff/sopra.toml``.

11.3 Supply-order run stopped at slow_cold
------------------------------------------
In the clean-clone run of commit e289a4c, power_order stopped at slow_cold with 'timestep too
small' 40.7 ns into the 100 ns vddd ramp, naming the divider's npn13G2. en, en_ramp and vref
stayed at their powered-down levels up to the stop, so the reference took no part in it. The
vddd ramp had a vertex every 25%, and a step of 8.2 ns, the last before the stop, spanned the
power-up of the kit cells on vddd. This is the stop of section 10.1, with the logic's supply
ramped alone. vddd's ramp now has a vertex every 5%, as vdda's has. With vddd ramps of 20 ns,
100 ns and 1 us and vdda ramps of 1 and 10 us, at the three corners and the six crossing
corners of ``make crossings``, all 48 runs completed (``signoff sim`` of
``sweeps/crossings.toml``). The current with vddd missing read at most 18.2 nA (fast_hot), and
en peaked at 0.12 V during vdda's ramp.
