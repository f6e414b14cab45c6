sopra_comp input-referred noise at its trip point, and the code noise
* ---------------------------------------------------------------------------
* comp_noise.sp  -  comparator noise from .noise, code noise estimate
* ---------------------------------------------------------------------------
.options sparse

.param trip = 0.03

* supplies and static enables through 1 kOhm
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven  en_source 0 {vddd}
Ren  en_source en_pad 1k
Xbufen  en      en_pad vddd 0 sg13g2_buf_1
Xbufenr en_ramp en_pad vddd 0 sg13g2_buf_1
Xbufsg  sel_ground en_pad vddd 0 sg13g2_buf_1
Xbufsi  sel_input     0 vddd 0 sg13g2_buf_1
Xbufsr  sel_reference 0 vddd 0 sg13g2_buf_1

* input at half the reference through 10 kOhm, not selected
Evin vin_source 0 vref 0 0.5
Rvin vin_source vin 10k

* cells; the mux selects ground and the ramp input is held at the trip point
Xref  vdda 0 en vref ibias_ramp ibias_comp                       sopra_ref
Xmux  vdda 0 sel_ground sel_input sel_reference 0 vin vref vmux  sopra_mux
Xcomp vdda 0 en_ramp ibias_comp inp vmux comp                    sopra_comp
Xbufo comp_out comp vddd 0 sg13g2_buf_1
Xload ibias_ramp ibias_ramp vdda vdda sg13_lv_pmos w=2u l=4u
Vtest inp 0 dc {trip} ac 1

* wire loads as in the macro
XCwmux vmux 0 cparasitic c=5f
XCwcmp comp 0 cparasitic c=4f

* live operating point, not the zero-current one
.nodeset v(xref.pgate)=0.8

.control
* trip point from a slow DC sweep
dc Vtest 0 0.08 0.1m
let half = v(vddd)[0] / 2
meas dc vtrip when v(comp)=$&half rise=1
meas dc vref_v find v(vref) at=$&vtrip
set vref_held = $&vref_v
let trip_mv = vtrip * 1e3
echo "trip_mv = $&trip_mv"

* input-referred noise over 100 Hz to 1 MHz at the trip point; above 1 MHz
* the gain falls and the input-referred density only grows
alterparam trip = $&vtrip
reset
noise v(comp) Vtest dec 10 100 1meg
setplot noise2
let input_noise_uv = inoise_total * 1e6
echo "input_noise_uv = $&input_noise_uv"

set comparator_noise = $&inoise_total

* reference noise over the same band, at its output with the mux on it
noise v(vref) Vtest dec 10 100 1meg
setplot noise4
let reference_noise_uv = onoise_total * 1e6
echo "reference_noise_uv = $&reference_noise_uv"
set reference_noise = $&onoise_total

* code noise: the comparator's noise at the three crossings and the
* reference's at the last, each weighted by the code's sensitivity to that
* stamp, at half and 90% of the reference
let lsb = $vref_held / 256
let comparator = $comparator_noise
let reference = $reference_noise
let code_noise_50_lsb = sqrt(comparator^2 * (0.5^2 + 1 + 0.5^2) + (0.5 * reference)^2) / lsb
let code_noise_90_lsb = sqrt(comparator^2 * (0.1^2 + 1 + 0.9^2) + (0.9 * reference)^2) / lsb
echo "code_noise_50_lsb = $&code_noise_50_lsb"
echo "code_noise_90_lsb = $&code_noise_90_lsb"
.endc
.end
