SOPRA analog supply up before the logic supply
* ---------------------------------------------------------------------------
* power_order.sp  -  vdda up while vddd is missing
* ---------------------------------------------------------------------------
.include analog/sopra_adc.sp

* vdda over 10 us, vddd 20 us later
* The reference's npn13G2 with self-heating fails the operating point at
* zero current and -40 C, so the run starts from 0 V (uic). Vertices every 5%
* of each ramp keep the step short, as in the powered-down bench: with four
* on vddd's ramp a step spanned the logic's power-up at slow_cold.
.param vdda_ramp=10u
.param vddd_start=20u
.param vddd_ramp=100n
Vdda    vdda       0 PWL(0 0
+ {0.05*vdda_ramp} {0.05*vdd} {0.1*vdda_ramp} {0.1*vdd} {0.15*vdda_ramp} {0.15*vdd} {0.2*vdda_ramp} {0.2*vdd}
+ {0.25*vdda_ramp} {0.25*vdd} {0.3*vdda_ramp} {0.3*vdd} {0.35*vdda_ramp} {0.35*vdd} {0.4*vdda_ramp} {0.4*vdd}
+ {0.45*vdda_ramp} {0.45*vdd} {0.5*vdda_ramp} {0.5*vdd} {0.55*vdda_ramp} {0.55*vdd} {0.6*vdda_ramp} {0.6*vdd}
+ {0.65*vdda_ramp} {0.65*vdd} {0.7*vdda_ramp} {0.7*vdd} {0.75*vdda_ramp} {0.75*vdd} {0.8*vdda_ramp} {0.8*vdd}
+ {0.85*vdda_ramp} {0.85*vdd} {0.9*vdda_ramp} {0.9*vdd} {0.95*vdda_ramp} {0.95*vdd} {vdda_ramp} {vdd})
Vddd    vddd       0 PWL(0 0 {vddd_start} 0
+ {vddd_start+0.05*vddd_ramp} {0.05*vddd} {vddd_start+0.1*vddd_ramp} {0.1*vddd} {vddd_start+0.15*vddd_ramp} {0.15*vddd} {vddd_start+0.2*vddd_ramp} {0.2*vddd}
+ {vddd_start+0.25*vddd_ramp} {0.25*vddd} {vddd_start+0.3*vddd_ramp} {0.3*vddd} {vddd_start+0.35*vddd_ramp} {0.35*vddd} {vddd_start+0.4*vddd_ramp} {0.4*vddd}
+ {vddd_start+0.45*vddd_ramp} {0.45*vddd} {vddd_start+0.5*vddd_ramp} {0.5*vddd} {vddd_start+0.55*vddd_ramp} {0.55*vddd} {vddd_start+0.6*vddd_ramp} {0.6*vddd}
+ {vddd_start+0.65*vddd_ramp} {0.65*vddd} {vddd_start+0.7*vddd_ramp} {0.7*vddd} {vddd_start+0.75*vddd_ramp} {0.75*vddd} {vddd_start+0.8*vddd_ramp} {0.8*vddd}
+ {vddd_start+0.85*vddd_ramp} {0.85*vddd} {vddd_start+0.9*vddd_ramp} {0.9*vddd} {vddd_start+0.95*vddd_ramp} {0.95*vddd} {vddd_start+vddd_ramp} {vddd})

* controller outputs, unpowered and then in reset
Vlow    low_source     0 0
Ren     low_source     en_in          1k      $ source impedances
Renr    low_source     en_ramp_in     1k
Rrst    vddd           ramp_reset_in  1k      $ in reset: ramp_reset follows vddd
Rlst    low_source     listen_in      1k

* input at half the reference through 10 kOhm
Evin    vin_source 0 vref 0 0.5
Rvin    vin_source vin 10k                   $ sensor source impedance

* macro, outputs into kit buffers as on the controller's inputs
Xadc vdda vddd 0 vin en_in en_ramp_in ramp_reset_in listen_in comp_out step0_out step1_out vref
+ sopra_adc
Xload  comp_load  comp_out  vddd 0 sg13g2_buf_1  $ the controller's input load
Xload0 step0_load step0_out vddd 0 sg13g2_buf_1  $ the controller's input load
Xload1 step1_load step1_out vddd 0 sg13g2_buf_1  $ the controller's input load

.control
save vdda#branch vref xadc.en xadc.en_ramp
tran 10n 30u 0 200n uic
meas tran missing_a avg vdda#branch from=15u to=20u
meas tran present_a avg vdda#branch from=25u to=30u
meas tran en_peak max v(xadc.en)
meas tran en_ramp_peak max v(xadc.en_ramp)
meas tran vref_missing find v(vref) at=20u
let missing_na = -missing_a * 1e9
let present_na = -present_a * 1e9
let en_peak_v = en_peak
let en_ramp_peak_v = en_ramp_peak
echo "missing_na = $&missing_na"
echo "present_na = $&present_na"
echo "en_peak_v = $&en_peak_v"
echo "en_ramp_peak_v = $&en_ramp_peak_v"
echo "vref_missing_v = $&vref_missing"
.endc
.end
