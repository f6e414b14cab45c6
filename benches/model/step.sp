SOPRA model blocks: step register and mux delays
* ---------------------------------------------------------------------------
* step.sp  -  comparator edge to mux step, mux step to comparator fall
* ---------------------------------------------------------------------------

* The ramp stays in reset and a probe source in series with it drives the
* comparator at 8 mV/us, the ramp's slope at the typical corner, so that
* these figures need no working ramp. The step register's clear is
* released at 25 us as in a conversion.
.param probe_slope = 8k

* supplies, powered up in 100 ns
* The step register's flops leave the operating point unsolved at -40 C, so
* the run starts from 0 V (uic) and ramps up, as the conversion bench does.
Vdda vdda 0 PWL(0 0 100n {vdd})
Vddd vddd 0 PWL(0 0 100n {vddd})

* logic inputs: 2 ns edges through 1 kOhm into kit buffers on vddd
Ven     en_source     0 PWL(0 0 1u 0 1.002u {vddd})
Venr    enr_source    0 PWL(0 0 23u 0 23.002u {vddd})
Vrst    rst_source    0 {vddd}
Vclr    clr_source    0 PWL(0 {vddd} 25u {vddd} 25.002u 0)
Vlst    lst_source    0 PWL(0 0 25u 0 25.002u {vddd})
Ren     en_source     en_pad     1k
Renr    enr_source    enr_pad    1k
Rrst    rst_source    rst_pad    1k
Rclr    clr_source    clr_pad    1k
Rlst    lst_source    lst_pad    1k
Xbufen  en            en_pad     vddd 0 sg13g2_buf_1
Xbufenr en_ramp       enr_pad    vddd 0 sg13g2_buf_1
Xbufrst ramp_reset    rst_pad    vddd 0 sg13g2_buf_1
Xbufclr step_clear    clr_pad    vddd 0 sg13g2_buf_1
Xbuflst listen        lst_pad    vddd 0 sg13g2_buf_1

* input at half the reference through 10 kOhm
Evin    vin_source 0 vref 0 0.5
Rvin    vin_source vin 10k

* cells, wired as in the macro
Xref   vdda 0 en vref ibias_ramp ibias_comp                             sopra_ref
Xramp  vdda 0 en_ramp ramp_reset ibias_ramp vramp                       sopra_ramp
Xmux   vdda 0 sel_ground sel_input sel_reference 0 vin vref vmux        sopra_mux
Xcomp  vdda 0 en_ramp ibias_comp inp vmux comp                          sopra_comp
Xbufs  comp_step comp vddd 0 sg13g2_buf_1
Xbufo  comp_out  comp vddd 0 sg13g2_buf_1
Xstep  vddd 0 comp_step listen step_clear sel_ground sel_input sel_reference q0 q1 sopra_step

* probe rise on the held ramp from 25 us
Vprobe inp vramp PWL(0 0 25u 0 34u {9u * probe_slope})

* wire loads as in the macro
XCwramp vramp         0 cparasitic c=5f
XCwmux  vmux          0 cparasitic c=5f
XCwcmp  comp          0 cparasitic c=4f
XCwstp  comp_step     0 cparasitic c=2f
XCwsg   sel_ground    0 cparasitic c=3f
XCwsi   sel_input     0 cparasitic c=3f
XCwsr   sel_reference 0 cparasitic c=3f

* a voltage tolerance of 0.1 uV, as in the conversion deck: with the default
* of 1 uV the run stopped with 'timestep too small' at the comparator's edge
.options vntol=1e-7

* the conversion deck's charge tolerance and solver: with the defaults the
* mux moved 0.17 ns after comp_out's mid-rail at fast_hot and vin was
* already 22 mV off, against 0.88 ns with these
.options chgtol=1e-15
.options klu

.control
save v(step_clear) v(comp_out) v(vmux) v(vin) v(vddd)

* release, ground crossing, mux to the input, comparator falls; edges
* are taken at the buffered output, which the controller sees
tran 5n 34u 0 10n uic
let last = length(time) - 1
let half = v(vddd)[last] / 2
meas tran t_rel  when v(step_clear)=$&half fall=1
meas tran t_rise when v(comp_out)=$&half rise=1 from=$&t_rel
meas tran vin_v  find v(vin) at=$&t_rise
let vmux_half = vin_v / 2
meas tran t_mux  when v(vmux)=$&vmux_half rise=1 from=$&t_rel
meas tran t_fall when v(comp_out)=$&half fall=1 from=$&t_rise
let step_delay_ns = (t_mux - t_rise) * 1e9
let fall_delay_ns = (t_fall - t_mux) * 1e9
echo "step_delay_ns = $&step_delay_ns"
echo "fall_delay_ns = $&fall_delay_ns"
.endc
.end
