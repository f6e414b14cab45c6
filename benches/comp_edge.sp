SOPRA comparator output edges and their logic supply charge
* ---------------------------------------------------------------------------
* comp_edge.sp  -  comparator edge times and vddd charge in the macro
* ---------------------------------------------------------------------------
.include analog/sopra_adc.sp

* supplies, powered up in 100 ns
* The reference's npn13G2 with self-heating fails the operating point at
* zero current and -40 C, so the run starts from 0 V (uic) and ramps up.
* The macro's logic has its own vddd source, apart from the bench's loads.
Vdda    vdda       0 PWL(0 0 100n {vdd})
Vmacro  vddd_macro 0 PWL(0 0 100n {vddd})
Vddd    vddd       0 PWL(0 0 100n {vddd})

* controller levels as in a conversion: wake, ramp on 2 us before release
Ven     en_source      0 PWL(0 0 200n 0 202n {vddd})
Venr    en_ramp_source 0 PWL(0 0 3u 0 3.002u {vddd})
Vrst    reset_source   0 PWL(0 0 100n {vddd} 5u {vddd} 5.002u 0)
Vlst    listen_source  0 PWL(0 0 5u 0 5.002u {vddd})
Ren     en_source      en_in          1k  $ source impedances
Renr    en_ramp_source en_ramp_in     1k
Rrst    reset_source   ramp_reset_in  1k
Rlst    listen_source  listen_in      1k

* input at a tenth of the reference through 10 kOhm; the ground crossing
* comes about 4 us after release, the input's about 5 us later
Evin    vin_source 0 vref 0 0.1
Rvin    vin_source vin 10k                   $ sensor source impedance

* macro, outputs into kit buffers as on the controller's inputs
Xadc vdda vddd_macro 0 vin en_in en_ramp_in ramp_reset_in listen_in comp_out step0_out step1_out vref
+ sopra_adc
Xload  comp_load  comp_out  vddd 0 sg13g2_buf_1  $ the controller's input load
Xload0 step0_load step0_out vddd 0 sg13g2_buf_1  $ the controller's input load
Xload1 step1_load step1_out vddd 0 sg13g2_buf_1  $ the controller's input load

* The solver settings of the conversion deck. With the default charge
* tolerance a step register flop flipped within one time step, with no
* clock edge, after the ground crossing, and the mux skipped the input.
.options vntol=1e-7
.options chgtol=1e-15
.options klu

.control
save vdda vmacro#branch ramp_reset_in xadc.comp xadc.xcomp.o1 xadc.vmux vin vref
tran 1n 20u 0 10n uic
let last = length(time) - 1
let supply  = v(vdda)[last]
let low     = 0.1 * supply
let high    = 0.9 * supply
let half    = 0.5 * supply
let o1      = v(xadc.xcomp.o1)
let comp    = v(xadc.comp)
let current = -vmacro#branch
meas tran t_release when v(ramp_reset_in)=$&half fall=1

* The mux steps as soon as comp passes the step register's clock; the
* edges are taken at the input crossing, the second rise of comp, and at
* the step to the reference. o1 can turn back before 10% of vdda (the first
* drawing of the comparator did), so it is timed from its rail to half vdda,
* the output inverter's trip, and its lowest level is printed.
meas tran t_ground when comp=$&half rise=1 from=$&t_release
meas tran t_back   when comp=$&half fall=1 from=$&t_ground

* input crossing: o1 falls, comp rises
meas tran t_o1_start   when o1=$&high fall=1 from=$&t_back
meas tran t_o1_end     when o1=$&half fall=1 from=$&t_back
meas tran t_comp_start when comp=$&low rise=1 from=$&t_back
meas tran t_comp_end   when comp=$&high rise=1 from=$&t_back

* mux step to the reference: comp falls, o1 rises
let step_level = (v(vin)[last] + v(vref)[last]) / 2
meas tran t_step         when v(xadc.vmux)=$&step_level rise=1 from=$&t_back
meas tran t_comp_fall_90 when comp=$&high fall=1 from=$&t_comp_end
meas tran t_comp_fall_50 when comp=$&half fall=1 from=$&t_comp_end
meas tran t_comp_fall_10 when comp=$&low fall=1 from=$&t_comp_end
meas tran t_o1_rise_50   when o1=$&half rise=1 from=$&t_o1_end
meas tran t_o1_rise_90   when o1=$&high rise=1 from=$&t_o1_end

* charge from the macro's vddd, from o1 leaving its rail to 50 ns after
* comp is back low: the crossing, the step and the fall
let charge_from = t_o1_start - 10e-9
let charge_to   = t_comp_fall_10 + 50e-9
meas tran o1_low min o1 from=$&t_o1_end to=$&t_o1_rise_50
meas tran edge_charge integ current from=$&charge_from to=$&charge_to
meas tran edge_peak   max current from=$&charge_from to=$&charge_to

let o1_fall_ns     = (t_o1_end - t_o1_start) * 1e9
let comp_rise_ns   = (t_comp_end - t_comp_start) * 1e9
let o1_rise_ns     = (t_o1_rise_90 - t_o1_rise_50) * 1e9
let comp_fall_ns   = (t_comp_fall_10 - t_comp_fall_90) * 1e9
let fall_delay_ns  = (t_comp_fall_50 - t_step) * 1e9
let edge_charge_pc = edge_charge * 1e12
let edge_peak_ua   = edge_peak * 1e6
echo "o1_fall_ns = $&o1_fall_ns"
echo "o1_low_v = $&o1_low"
echo "comp_rise_ns = $&comp_rise_ns"
echo "o1_rise_ns = $&o1_rise_ns"
echo "comp_fall_ns = $&comp_fall_ns"
echo "fall_delay_ns = $&fall_delay_ns"
echo "edge_charge_pc = $&edge_charge_pc"
echo "edge_peak_ua = $&edge_peak_ua"
.endc
.end
