SOPRA model blocks: reference, comparator offset and delay
* ---------------------------------------------------------------------------
* comparator.sp  -  reference and comparator figures for the model
* ---------------------------------------------------------------------------

* The ramp stays in reset and a probe source in series with it sweeps the
* comparator input, so that these figures need no working ramp. The ramp
* run's probe rises at 8 mV/us, the ramp's slope at the typical corner.
.param t_probe     = 25u
.param t_step      = 35u
.param probe_slope = 8k
.param probe_low   = {(27u - t_probe) * probe_slope}
.param probe_high  = {(97u - t_probe) * probe_slope}
.param probe_start = {(100u - t_probe) * probe_slope}
.param probe_end   = {(175u - t_probe) * probe_slope}

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* logic inputs: 2 ns edges through 1 kOhm into kit buffers on vddd
Ven     en_source     0 PWL(0 0 1u 0 1.002u {vddd})
Venr    enr_source    0 PWL(0 0 23u 0 23.002u {vddd})
Vrst    rst_source    0 {vddd}
Vsg     sg_source     0 PWL(0 {vddd} {t_step} {vddd} {t_step+2n} 0)
Vsr     sr_source     0 PWL(0 0 {t_step+125n} 0 {t_step+127n} {vddd})
Ren     en_source     en_pad     1k
Renr    enr_source    enr_pad    1k
Rrst    rst_source    rst_pad    1k
Rsg     sg_source     sg_pad     1k
Rsr     sr_source     sr_pad     1k
Xbufen  en            en_pad     vddd 0 sg13g2_buf_1
Xbufenr en_ramp       enr_pad    vddd 0 sg13g2_buf_1
Xbufrst ramp_reset    rst_pad    vddd 0 sg13g2_buf_1
Xbufsg  sel_ground    sg_pad     vddd 0 sg13g2_buf_1
Xbufsi  sel_input     0          vddd 0 sg13g2_buf_1
Xbufsr  sel_reference sr_pad     vddd 0 sg13g2_buf_1

* input at half the reference through 10 kOhm, not selected
Evin    vin_source 0 vref 0 0.5
Rvin    vin_source vin 10k

* cells
Xref   vdda 0 en vref ibias_ramp ibias_comp                             sopra_ref
Xramp  vdda 0 en_ramp ramp_reset ibias_ramp vramp                       sopra_ramp
Xmux   vdda 0 sel_ground sel_input sel_reference 0 vin vref vmux        sopra_mux
Xcomp  vdda 0 en_ramp ibias_comp inp vmux comp                          sopra_comp
Xbufo  comp_out comp vddd 0 sg13g2_buf_1

* wire loads as in the macro
XCwramp vramp 0 cparasitic c=5f
XCwmux  vmux  0 cparasitic c=5f
XCwcmp  comp  0 cparasitic c=4f

* ramp run: a rise from t_probe; static run: slow sweeps across both trips
Vprobe inp vramp PWL(0 0 {t_probe} 0 27u {probe_low} 97u {probe_high}
+ 100u {probe_start} 105u {probe_start} 175u {probe_end})

.control
save v(en) v(ramp_reset) v(comp_out) v(inp) v(vmux) v(vramp) v(vref) v(vddd)

* ramp run: probe rise, ground crossing, mux to vref, reference crossing;
* edges are taken at the buffered output, which the controller sees
tran 20n 100u
let half = v(vddd)[0] / 2
meas tran t_en   when v(en)=$&half rise=1
let vprobe = v(inp) - v(vramp)
meas tran t_rel  when vprobe=0.5m rise=1
meas tran t_out1 when v(comp_out)=$&half rise=1 from=$&t_rel
meas tran t_out2 when v(comp_out)=$&half rise=1 from=37u
meas tran vrefm  find v(vref) at=24.9u

* reference start-up: time constant from 1 - 1/e of the final value
let vref_63 = vrefm * (1 - exp(-1))
meas tran t_63   when v(vref)=$&vref_63 rise=1 from=$&t_en
let vref_v      = vrefm
let vref_tau_us = (t_63 - t_en) * 1e6

meas tran v_held find v(vramp) at=24.9u
let vdiff = v(inp) - v(vmux)
meas tran vx1 find vdiff at=$&t_out1
meas tran vx2 find vdiff at=$&t_out2
echo "vref_v = $&vref_v"
echo "vref_tau_us = $&vref_tau_us"

* static run: inp swept at 0.1 mV/us across each trip
let low   = vx1 - v_held - 6e-3
let high  = vx1 - v_held + 1e-3
let start = vrefm + vx2 - v_held - 6e-3
let end   = vrefm + vx2 - v_held + 1e-3
alterparam t_probe     = 26u
alterparam t_step      = 100u
alterparam probe_low   = $&low
alterparam probe_high  = $&high
alterparam probe_start = $&start
alterparam probe_end   = $&end
reset
tran 20n 175u
let half  = v(vddd)[0] / 2
let vdiff = v(inp) - v(vmux)
meas tran t_sg when v(comp_out)=$&half rise=1 from=27u to=97u
meas tran t_sr when v(comp_out)=$&half rise=1 from=105u
meas tran vos_g find vdiff at=$&t_sg
meas tran vos_r find vdiff at=$&t_sr
set vos_g = $&vos_g
set vos_r = $&vos_r
let offset_ground_mv    = vos_g * 1e3
let offset_reference_mv = vos_r * 1e3
echo "offset_ground_mv = $&offset_ground_mv"
echo "offset_reference_mv = $&offset_reference_mv"

* delays from the ramp passing inn + Vos in the ramp run
setplot tran1
meas tran t_th1 when vdiff=$vos_g rise=1 from=$&t_rel
meas tran t_th2 when vdiff=$vos_r rise=1 from=37u
let delay_ground_ns    = (t_out1 - t_th1) * 1e9
let delay_reference_ns = (t_out2 - t_th2) * 1e9
echo "delay_ground_ns = $&delay_ground_ns"
echo "delay_reference_ns = $&delay_reference_ns"
.endc
.end
