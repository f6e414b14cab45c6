SOPRA comparator offset and delay against common mode
* ---------------------------------------------------------------------------
* comp_delay.sp  -  comparator offset and delay at ground and vref
* ---------------------------------------------------------------------------
.include benches/comparator_ramp.inc

.control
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
tran 20n 175u 0 20n uic
let half  = v(vddd)[length(v(vddd)) - 1] / 2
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
