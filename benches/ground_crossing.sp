SOPRA ground crossing and ramp span
* ---------------------------------------------------------------------------
* ground_crossing.sp  -  ramp release to ground crossing, ramp span
* ---------------------------------------------------------------------------
.include benches/comparator_ramp.inc
.end
