SOPRA ground crossing and comparator delay against common mode
* ---------------------------------------------------------------------------
* ground_crossing.sp  -  ramp release to ground crossing, comparator delay
* ---------------------------------------------------------------------------

* sequence; the static run holds the reset and steps the mux later
.param t_release  = 25u
.param t_step     = 35u
.param probe_low  = 0
.param probe_high = 0
.param probe_start = 0
.param probe_end   = 0

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* logic inputs: 2 ns edges through 1 kOhm into kit buffers on vddd
Ven     en_source     0 PWL(0 0 2n {vddd})
Venr    enr_source    0 PWL(0 0 23u 0 23.002u {vddd})
Vrst    rst_source    0 PWL(0 {vddd} {t_release} {vddd} {t_release+2n} 0)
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

* Zero in the ramp run; in the static run a slow sweep on the held ramp.
Vprobe inp vramp PWL(0 0 27u {probe_low} 97u {probe_high}
+ 100u {probe_start} 105u {probe_start} 175u {probe_end})

.control
save v(ramp_reset) v(comp) v(inp) v(vmux) v(vramp) v(vref) v(vddd)

* ramp run: release, ground crossing, mux to vref, reference crossing
tran 20n 120u
let half = v(vddd)[0] / 2
meas tran t_rel  when v(ramp_reset)=$&half fall=1
meas tran t_out1 when v(comp)=$&half rise=1 from=$&t_rel
meas tran t_out2 when v(comp)=$&half rise=1 from=37u
let vdiff = v(inp) - v(vmux)
meas tran vx1    find vdiff at=$&t_out1
meas tran vx2    find vdiff at=$&t_out2
meas tran vheld  find v(vramp) at=24.9u
meas tran vrefm  find v(vref) at=36u
let cross_ns = (t_out1 - t_rel) * 1e9
let ramp_counts = (t_out2 - t_out1) / 125n
print cross_ns ramp_counts

* static run: the ramp held in reset, inp swept at 0.1 mV/us across the trip
let low   = vx1 - vheld - 6e-3
let high  = vx1 - vheld + 1e-3
let start = vrefm + vx2 - vheld - 6e-3
let end   = vrefm + vx2 - vheld + 1e-3
alterparam t_release   = 1
alterparam t_step      = 100u
alterparam probe_low   = $&low
alterparam probe_high  = $&high
alterparam probe_start = $&start
alterparam probe_end   = $&end
reset
tran 20n 175u
let half  = v(vddd)[0] / 2
let vdiff = v(inp) - v(vmux)
meas tran t_sg when v(comp)=$&half rise=1 from=27u to=97u
meas tran t_sr when v(comp)=$&half rise=1 from=105u
meas tran vos_g find vdiff at=$&t_sg
meas tran vos_r find vdiff at=$&t_sr
set vos_g = $&vos_g
set vos_r = $&vos_r
let vos_ground_mv    = vos_g * 1e3
let vos_reference_mv = vos_r * 1e3
print vos_ground_mv vos_reference_mv

* delays from the ramp passing inn + Vos in the ramp run
setplot tran1
meas tran t_th1 when vdiff=$vos_g rise=1 from=$&t_rel
meas tran t_th2 when vdiff=$vos_r rise=1 from=37u
let delay_ground_ns    = (t_out1 - t_th1) * 1e9
let delay_reference_ns = (t_out2 - t_th2) * 1e9
let delay_change_ns    = delay_reference_ns - delay_ground_ns
print delay_ground_ns delay_reference_ns delay_change_ns
.endc
.end
