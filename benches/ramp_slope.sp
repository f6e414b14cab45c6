sopra_ramp slope into its capacitor
* ---------------------------------------------------------------------------
* ramp_slope.sp  -  ramp slope from a fixed bias current
* ---------------------------------------------------------------------------

* The reference is not in this bench, so ibias_ramp is an ideal sink at one
* current for every corner: 322 nA, the reference's ramp sink (iref.xmo1)
* in ref_branches at the typical corner. The corner spread of the slope is
* then that of the mirror and the capacitor alone. The reference's output
* is a cascoded NMOS sink, whose impedance is far above the ramp's input
* diode, so an ideal sink stands in for it.
.param ibias      = 322n
.param t_enable   = 200n
.param t_release  = 2.2u
.csparam measure_from = {t_release}
.csparam level_low    = 0.05
.csparam level_high   = 0.35

* supply, powered up in 100 ns
* Every run starts from 0 V (uic), with the capacitor held by the reset.
vdd   vdda 0 pwl(0 0 100n {vdd})

* logic inputs: 1 kOhm sources with 2 ns edges; reset released 2 us after
* enable, as in a conversion
ven   en_source  0 pwl(0 0 {t_enable} 0 {t_enable+2n} {vdd})
vrst  rst_source 0 pwl(0 0 100n {vdd} {t_release} {vdd} {t_release+2n} 0)
ren   en_source  en         1k
rrst  rst_source ramp_reset 1k

* bias sink
ibias ibias_ramp 0 {ibias}

* device under test
xdut  vdda 0 en ramp_reset ibias_ramp vramp sopra_ramp

* vramp load: the comparator's input device, its source at the tail
xcin  tail_source vramp tail_source tail_source sg13_lv_pmos w=6u l=3u ng=2
vtail tail_source 0 0.75

.save v(vramp) v(ramp_reset)
.tran 50n 90u 0 100n uic

.control
run
meas tran t_low  when v(vramp)=$&level_low  rise=1 from=$&measure_from
meas tran t_high when v(vramp)=$&level_high rise=1 from=$&measure_from
let slope_mv_us = (level_high - level_low) / (t_high - t_low) * 1e-3
echo "slope_mv_us = $&slope_mv_us"
.endc
.end
