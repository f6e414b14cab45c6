sopra_ref temperature coefficient, box method
* ---------------------------------------------------------------------------
* ref_tempco.sp  -  vref over -40 to 85 C, box method
* ---------------------------------------------------------------------------

* supply, powered up in 100 ns; enable, 1 kOhm source with 1 ns edges
* Every run starts from 0 V (uic): an operating point with the reference off
* fails at -40 C and falls back to a transient one with undefined states.
vdd  vdda 0 pwl(0 0 100n {vdd})
ven  en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren  en_source en 1k

* device under test
xdut vdda 0 en vref ibias_ramp ibias_comp sopra_ref

* bias loads: diode-connected PMOS as at the ramp and comparator inputs
xlramp ibias_ramp ibias_ramp vdda vdda sg13_lv_pmos w=2u l=4u
xlcomp ibias_comp ibias_comp vdda vdda sg13_lv_pmos w=2u l=4u

* vref load: mux transmission gate, selected, into the comparator gate
xtgn vref  vdda  mux_out 0    sg13_lv_nmos w=1u l=0.13u
xtgp vref  0     mux_out vdda sg13_lv_pmos w=2u l=0.13u
xcin tail_source mux_out tail_source tail_source sg13_lv_pmos w=3u l=3u
vtail tail_source 0 0.75
xcw  mux_out 0 cparasitic c=5f

* A charge tolerance of 1 fC: with the default of 10 fC some mismatch
* samples stopped with 'timestep too small' in the npn13G2 during the kick.
.options chgtol=1e-15
.tran 20n 12u 0 20n uic

.control
* one start-up transient at each temperature
setplot const
let vrefs = vector(11)
let k = 0
foreach t -40 -27.5 -15 -2.5 10 22.5 35 47.5 60 72.5 85
  option temp = $t
  run
  meas tran vend find v(vref) at=12u
  let const.vrefs[const.k] = vend
  let const.k = const.k + 1
  echo "temp_c = $t vref_v = $&vend"
end

* box method against the mean
setplot const
let vmean = mean(vrefs)
let tc_ppm = (vecmax(vrefs) - vecmin(vrefs))/vmean/125*1e6
echo "tc_ppm = $&tc_ppm"
.endc
.end
