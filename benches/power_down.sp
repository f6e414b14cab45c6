SOPRA powered-down supply current
* ---------------------------------------------------------------------------
* power_down.sp  -  macro supply currents after power down
* ---------------------------------------------------------------------------
.include analog/sopra_adc.sp

* supplies, powered up in 100 ns
* The reference's npn13G2 with self-heating fails the operating point at
* zero current and -40 C, so the run starts from 0 V (uic) and ramps up.
* The macro's logic has its own vddd source, apart from the bench's loads.
* Vdda's vertices every 5% of the ramp are breakpoints. A straight ramp into
* capacitances has no truncation error, so the step doubled unchecked until
* one step spanned the logic's power up and Newton failed (slow_cold).
.param supply_ramp=100n
Vdda    vdda       0 PWL(0 0
+ {0.05*supply_ramp} {0.05*vdd} {0.1*supply_ramp} {0.1*vdd} {0.15*supply_ramp} {0.15*vdd} {0.2*supply_ramp} {0.2*vdd}
+ {0.25*supply_ramp} {0.25*vdd} {0.3*supply_ramp} {0.3*vdd} {0.35*supply_ramp} {0.35*vdd} {0.4*supply_ramp} {0.4*vdd}
+ {0.45*supply_ramp} {0.45*vdd} {0.5*supply_ramp} {0.5*vdd} {0.55*supply_ramp} {0.55*vdd} {0.6*supply_ramp} {0.6*vdd}
+ {0.65*supply_ramp} {0.65*vdd} {0.7*supply_ramp} {0.7*vdd} {0.75*supply_ramp} {0.75*vdd} {0.8*supply_ramp} {0.8*vdd}
+ {0.85*supply_ramp} {0.85*vdd} {0.9*supply_ramp} {0.9*vdd} {0.95*supply_ramp} {0.95*vdd} {supply_ramp} {vdd})
Vmacro  vddd_macro 0 PWL(0 0 {supply_ramp} {vddd})
Vddd    vddd       0 PWL(0 0 {supply_ramp} {vddd})

* controller levels as the controller leaves them: wake, ramp on, then off at 30 us
* The ramp stays in reset and listen low, so the step register rests on ground.
Ven     en_source      0 PWL(0 0 2u 0 2.002u {vddd} 30u {vddd} 30.002u 0)
Venr    en_ramp_source 0 PWL(0 0 25u 0 25.002u {vddd} 30u {vddd} 30.002u 0)
Vrst    reset_source   0 PWL(0 0 {supply_ramp} {vddd})
Vlow    low_source     0 0
Ren     en_source      en_in          1k  $ source impedances
Renr    en_ramp_source en_ramp_in     1k
Rrst    reset_source   ramp_reset_in  1k
Rlst    low_source     listen_in      1k

* input at half the reference through 10 kOhm
Evin    vin_source 0 vref 0 0.5
Rvin    vin_source vin 10k                   $ sensor source impedance

* macro, outputs into kit buffers as on the controller's inputs
Xadc vdda vddd_macro 0 vin en_in en_ramp_in ramp_reset_in listen_in comp_out step0_out step1_out vref
+ sopra_adc
Xload  comp_load  comp_out  vddd 0 sg13g2_buf_1  $ the controller's input load
Xload0 step0_load step0_out vddd 0 sg13g2_buf_1  $ the controller's input load
Xload1 step1_load step1_out vddd 0 sg13g2_buf_1  $ the controller's input load

.control
save vdda#branch vmacro#branch vref
tran 10n 100u 0 200n uic
meas tran vref_on find v(vref) at=29u
meas tran vdda_off avg vdda#branch from=80u to=100u
meas tran vddd_off avg vmacro#branch from=80u to=100u
let off_na = -vdda_off * 1e9
let vddd_off_na = -vddd_off * 1e9
let sleep_na = off_na + vddd_off_na
echo "off_na = $&off_na"
echo "vddd_off_na = $&vddd_off_na"
echo "sleep_na = $&sleep_na"
.endc
.end
