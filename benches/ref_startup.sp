sopra_ref start-up and restart settling
* ---------------------------------------------------------------------------
* ref_startup.sp  -  reference settling after enable and restart
* ---------------------------------------------------------------------------

* supply, powered up in 100 ns; enable, 1 kOhm source with 1 ns edges
* The run starts from 0 V (uic): an operating point with the reference off
* fails at -40 C and falls back to a transient one with undefined states.
vdd  vdda 0 pwl(0 0 100n {vdd})
ven  en_source 0 pwl(0 0 2u 0 2.001u {vdd} 30u {vdd} 30.001u 0 34u 0 34.001u {vdd})
ren  en_source en 1k

* device under test
xdut vdda 0 en vref ibias_ramp ibias_comp sopra_ref

* bias loads: diode-connected PMOS as at the ramp and comparator inputs
vsense vdda load_ramp 0
xlramp ibias_ramp ibias_ramp load_ramp load_ramp sg13_lv_pmos w=2u l=4u
xlcomp ibias_comp ibias_comp vdda vdda sg13_lv_pmos w=2u l=4u

* vref load: mux transmission gate, selected, into the comparator gate
xtgn vref  vdda  mux_out 0    sg13_lv_nmos w=1u l=0.13u
xtgp vref  0     mux_out vdda sg13_lv_pmos w=2u l=0.13u
xcin tail_source mux_out tail_source tail_source sg13_lv_pmos w=3u l=3u
vtail tail_source 0 0.75
xcw  mux_out 0 cparasitic c=5f

* a 10 ns step limit: the npn13G2 stalls at start-up when cold
.tran 20n 60u 0 10n uic

.control
run
meas tran vfinal find v(vref) at=60u
wrdata startup.txt v(vref) v(xdut.xcore.xkick.fire) i(vdd)

* Last time outside vfinal/512 after each enable edge. A reference whose
* bias current has not started (under 100 nA) is not settled, wherever
* vref has drifted; then the figure is the whole window.
let outside = (abs(v(vref) - vfinal) gt vfinal/512) or (i(vsense) lt 100n)
let first_window = (time ge 2u) and (time le 30u)
let restart_window = (time ge 34u) and (time le 60u)
let t_first = vecmax(outside*first_window*time)
let t_restart = vecmax(outside*restart_window*time)
let settle_us = (max(t_first, 2u) - 2u)*1e6
let restart_settle_us = (max(t_restart, 34u) - 34u)*1e6
let vref_mv = vfinal*1e3
echo "settle_us = $&settle_us"
echo "restart_settle_us = $&restart_settle_us"
echo "vref_mv = $&vref_mv"
.endc
.end
