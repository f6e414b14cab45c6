SOPRA comparator built-in offset at ground
* ---------------------------------------------------------------------------
* comp_offset.sp  -  comparator alone, built-in offset at ground
* ---------------------------------------------------------------------------

* supply, powered up in 100 ns
* Every run starts from 0 V (uic): an operating point with the comparator
* off leaves its first stage undefined.
vdd vdda 0 pwl(0 0 100n {vdd})

* Bias sink at the reference's nominal comparator bias: sink_comp, 321.5 nA,
* the reference's ibias_comp branch in ref_branches on the schematic at the
* typical corner (signoff sim signoff/sopra.toml ref_branches --corner typical).
* The reference's output is a cascoded NMOS sink, whose impedance is far
* above the comparator's bias diode, so an ideal sink stands in for it.
ibias ibias_comp 0 321.5n

* enable, 1 kOhm source with 2 ns edges
ven en_source 0 pwl(0 0 1u 0 1.002u {vdd})
ren en_source en 1k

* inputs: inn on ground through the sensor's 10 kOhm, inp swept at
* 0.25 mV/us from 10 us across the trip through 1 kOhm
vinn inn_source 0 0
vinp inp_source 0 pwl(0 0 10u 0 290u 70m)
rinn inn_source inn 10k
rinp inp_source inp 1k

* device under test
xdut vdda 0 en ibias_comp inp inn out sopra_comp

* output load: input stage of the macro's kit buffer
xlp out_b out vdda vdda sg13_lv_pmos w=0.84u l=0.13u
xln out_b out 0    0    sg13_lv_nmos w=0.55u l=0.13u

.tran 20n 290u 0 100n uic

.control
run
let half  = v(vdda)[length(v(vdda)) - 1] / 2
let vdiff = v(inp) - v(inn)

* output low with the inputs equal, so the trip is the sweep's
meas tran out_start find v(out) at=10u
meas tran t_trip when v(out)=$&half rise=1 from=10u
meas tran vtrip find vdiff at=$&t_trip
let offset_mv = vtrip * 1e3
let out_start_v = out_start
print offset_mv out_start_v
.endc
.end
