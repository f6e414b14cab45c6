SOPRA model blocks: ramp current at two output levels
* ---------------------------------------------------------------------------
* ramp_current.sp  -  ramp output current against its voltage
* ---------------------------------------------------------------------------

* held levels of the ramp output
.param level_low  = 0.05
.param level_high = 0.35

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* logic inputs: 2 ns edges through 1 kOhm into kit buffers on vddd
Ven     en_source     0 PWL(0 0 1u 0 1.002u {vddd})
Venr    enr_source    0 PWL(0 0 2u 0 2.002u {vddd})
Vrst    rst_source    0 PWL(0 {vddd} 4u {vddd} 4.002u 0)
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

* ramp output held at the low level, then at the high one
Vforce vramp 0 PWL(0 {level_low} 20u {level_low} 20.1u {level_high})

.control
save v(vramp) v(vref) i(Vforce)
tran 20n 40u
meas tran i_low  avg i(Vforce) from=15u to=19u
meas tran i_high avg i(Vforce) from=35u to=39u
meas tran level_low_v  find v(vramp) at=19u
meas tran level_high_v find v(vramp) at=39u
let current_low_na  = i_low * 1e9
let current_high_na = i_high * 1e9
echo "current_low_na = $&current_low_na"
echo "current_high_na = $&current_high_na"
echo "level_low_v = $&level_low_v"
echo "level_high_v = $&level_high_v"
.endc
.end
