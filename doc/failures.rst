.. ---------------------------------------------------------------------------
.. failures.rst  -  design failures met, with cause and fix
.. ---------------------------------------------------------------------------

======================
SOPRA design failures
======================

Each failure below was met in simulation of the schematic while the first circuit was built.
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
sink current moves by less than 1% over temperature at typical.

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
The long-L kick device, estimated by hand at 2 uA, carried 5 uA, and over a 1 us pulse the
whole reference followed it to about 71 uA (about 60 pC per start). The device is now 24 um
long (2.0 uA) and the one-shot lasts 0.17 to 0.32 us. The charge per start is still 6 to 8 pC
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
