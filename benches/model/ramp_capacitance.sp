SOPRA model blocks: ramp capacitance from an added test current
* ---------------------------------------------------------------------------
* ramp_capacitance.sp  -  ramp slope with and without a test current
* ---------------------------------------------------------------------------

.param inject = 0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* logic inputs: 2 ns edges through 1 kOhm into kit buffers on vddd; the
* conversion's sequence, so that the ramp's bias has settled as long
Ven     en_source     0 PWL(0 0 1u 0 1.002u {vddd})
Venr    enr_source    0 PWL(0 0 23u 0 23.002u {vddd})
Vrst    rst_source    0 PWL(0 {vddd} 25u {vddd} 25.002u 0)
Ren     en_source     en_pad     1k
Renr    enr_source    enr_pad    1k
Rrst    rst_source    rst_pad    1k
Xbufen  en            en_pad     vddd 0 sg13g2_buf_1
Xbufenr en_ramp       enr_pad    vddd 0 sg13g2_buf_1
Xbufrst ramp_reset    rst_pad    vddd 0 sg13g2_buf_1

* cells; the comparator loads the ramp and the reference's bias line
Xref   vdda 0 en vref ibias_ramp ibias_comp                             sopra_ref
Xramp  vdda 0 en_ramp ramp_reset ibias_ramp vramp                       sopra_ramp
Xcomp  vdda 0 en_ramp ibias_comp vramp vmux comp                        sopra_comp
Vmux   vmux  0 0
XCwramp vramp 0 cparasitic c=5f

* test current into the ramp from release on
Iinject 0 vramp PWL(0 0 25u 0 25.01u {inject})

.control
save v(vramp) v(ramp_reset) v(vddd)

* slope of the ramp alone, then with 30 nA more, over the same window;
* the ramp alone also gives its level 4 us after release, about where it
* crosses the comparator's offset, for the model's start level
tran 20n 31u
let half = v(vddd)[0] / 2
meas tran t_rel when v(ramp_reset)=$&half fall=1
let t_early = t_rel + 4u
meas tran early_v find v(vramp) at=$&t_early
let early_ns = (t_early - t_rel) * 1e9
echo "early_ns = $&early_ns"
echo "early_v = $&early_v"
meas tran v_start find v(vramp) at=26u
meas tran v_end   find v(vramp) at=30u
let slope = (v_end - v_start) / 4u
set slope_alone = $&slope
alterparam inject = 30n
reset
tran 20n 31u
meas tran v_start find v(vramp) at=26u
meas tran v_end   find v(vramp) at=30u
let slope = (v_end - v_start) / 4u
let ramp_capacitance_pf = 30n / (slope - $slope_alone) * 1e12
echo "ramp_capacitance_pf = $&ramp_capacitance_pf"
.endc
.end
