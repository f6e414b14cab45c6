* ---------------------------------------------------------------------------
* comparator_ramp.inc  -  ramp release and its ground and reference crossings
* ---------------------------------------------------------------------------
* The including deck may add a run after the ramp run.

* sequence; the static run of comp_delay holds the reset and steps the mux later
.param t_release   = 25u
.param t_step      = 35u
.param probe_low   = 0
.param probe_high  = 0
.param probe_start = 0
.param probe_end   = 0

* supplies, powered up in 100 ns
* Every run starts from 0 V (uic): an operating point with the reference off
* fails at -40 C and falls back to a transient one with undefined states.
Vdda vdda 0 PWL(0 0 100n {vdd})
Vddd vddd 0 PWL(0 0 100n {vddd})

* logic inputs: 2 ns edges through 1 kOhm into kit buffers on vddd
Ven     en_source     0 PWL(0 0 200n 0 202n {vddd})
Venr    enr_source    0 PWL(0 0 23u 0 23.002u {vddd})
Vrst    rst_source    0 PWL(0 0 100n {vddd} {t_release} {vddd} {t_release+2n} 0)
Vsg     sg_source     0 PWL(0 0 100n {vddd} {t_step} {vddd} {t_step+2n} 0)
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
tran 20n 120u 0 20n uic
let half = v(vddd)[length(v(vddd)) - 1] / 2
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
.endc
