* ---------------------------------------------------------------------------
* conversion_circuit.inc  -  conversion circuit and figures, both controllers
* ---------------------------------------------------------------------------
* The including deck sets fraction and the controller's d_cosim model.

* A voltage tolerance of 0.1 uV: with the default of 1 uV some conversions
* stopped with 'timestep too small' at the comparator's first edge.
.options vntol=1e-7

* A charge tolerance of 1 fC: with the default of 10 fC the time step grew
* past the kit cells' small internal charges, and in the comparator edge
* bench a step register flop flipped within one step with no clock edge.
* KLU as the direct solver: with the default one the conversion at slow_cold
* and 0.27 of the reference stopped with 'timestep too small' at the
* comparator's third edge. KLU breaks .noise, so both are set here and not
* in the configuration's options.
.options chgtol=1e-15
.options klu
.include analog/sopra_adc.sp

* supplies, powered up in 100 ns
* The reference's npn13G2 with self-heating fails the operating point at
* zero current and -40 C, so the run starts from 0 V (uic) and ramps up.
Vdda       vdda       0 PWL(0 0 100n {vdd})
Vddd       vddd       0 PWL(0 0 100n {vddd})

* macro's vddd on its own source, for the energy of a conversion
Vddd_macro vddd_macro 0 PWL(0 0 100n {vddd})

* 8 MHz clock, 2 ns edges through 1 kOhm into the controller's bridge
* Nothing in the macro takes the clock. A kit buffer before the bridge cost
* about 70% of the run's CPU time, and a 5 fF pin capacitance half of the
* rest, for an edge delay of 5 ps, so the bridge reads the pad unloaded,
* as it reads rst_pad.
Vclk    clk_source 0 PULSE(0 {vddd} 10n 2n 2n 60.5n 125n)
Rclk    clk_source clk_pad 1k                       $ clock source impedance

* reset release, then start
Vrst    rst_source   0 PWL(0 0 150n 0 152n {vddd})
Rrst    rst_source   rst_pad 1k                     $ source impedance
Vstart  start_source 0 PWL(0 0 300n 0 302n {vddd})
Rstart  start_source start 1k                       $ source impedance
Cstart  start 0 10f                                 $ pin and wire

* input: fraction of the reference through 10 kOhm
Evin    vin_source 0 vref 0 {fraction}
Rvin    vin_source vin 10k                          $ sensor source impedance

* fraction as a node for .control
Vfraction fraction_node 0 {fraction}

* macro
Xadc vdda vddd_macro 0 vin en_in en_ramp_in ramp_reset_in listen_in comp_out step0_out step1_out vref
+ sopra_adc

* controller
Ain [clk_pad rst_pad start comp_out step0_out step1_out]
+ [d_clk d_rst_n d_start d_comp d_step0 d_step1] logic_in
.model logic_in adc_bridge in_low={vddd/2} in_high={vddd/2} rise_delay=10p fall_delay=10p

Actrl [d_clk d_rst_n d_start d_comp d_step0 d_step1]
+ [d_en d_en_ramp d_ramp_reset d_listen
+  d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_valid d_busy d_overflow
+  d_n0_10 d_n0_9 d_n0_8 d_n0_7 d_n0_6 d_n0_5 d_n0_4 d_n0_3 d_n0_2 d_n0_1 d_n0_0
+  d_n1_10 d_n1_9 d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0
+  d_n2_10 d_n2_9 d_n2_8 d_n2_7 d_n2_6 d_n2_5 d_n2_4 d_n2_3 d_n2_2 d_n2_1 d_n2_0] controller

* controller outputs into the macro's buffers
Aout [d_en d_en_ramp d_ramp_reset d_listen] [en_in en_ramp_in ramp_reset_in listen_in] logic_out
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=1n t_fall=1n

* result bits as 0 / 1 V for the figures
Aresult [d_valid d_overflow d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+  d_n0_10 d_n0_9 d_n0_8 d_n0_7 d_n0_6 d_n0_5 d_n0_4 d_n0_3 d_n0_2 d_n0_1 d_n0_0
+  d_n1_10 d_n1_9 d_n1_8 d_n1_7 d_n1_6 d_n1_5 d_n1_4 d_n1_3 d_n1_2 d_n1_1 d_n1_0
+  d_n2_10 d_n2_9 d_n2_8 d_n2_7 d_n2_6 d_n2_5 d_n2_4 d_n2_3 d_n2_2 d_n2_1 d_n2_0]
+ [valid overflow c7 c6 c5 c4 c3 c2 c1 c0
+  n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0
+  n1_10 n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+  n2_10 n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0] result
.model result dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n

* valid delayed by about 70 ns, to stop once the result bits have settled
Rvalid valid valid_late 100k                        $ 100 ns time constant
Cvalid valid_late 0 1p

.control
save vdda vdda#branch vddd_macro vddd_macro#branch start en_in valid valid_late overflow
+ fraction_node vddd
+ c7 c6 c5 c4 c3 c2 c1 c0
+ n0_10 n0_9 n0_8 n0_7 n0_6 n0_5 n0_4 n0_3 n0_2 n0_1 n0_0
+ n1_10 n1_9 n1_8 n1_7 n1_6 n1_5 n1_4 n1_3 n1_2 n1_1 n1_0
+ n2_10 n2_9 n2_8 n2_7 n2_6 n2_5 n2_4 n2_3 n2_2 n2_1 n2_0
stop when v(valid_late) gt 0.5
tran 1n 125u 0 10n uic

let last = length(time) - 1
let code = 128*v(c7)[last] + 64*v(c6)[last] + 32*v(c5)[last] + 16*v(c4)[last]
+ + 8*v(c3)[last] + 4*v(c2)[last] + 2*v(c1)[last] + v(c0)[last]
let n0 = 1024*v(n0_10)[last] + 512*v(n0_9)[last] + 256*v(n0_8)[last] + 128*v(n0_7)[last]
+ + 64*v(n0_6)[last] + 32*v(n0_5)[last] + 16*v(n0_4)[last] + 8*v(n0_3)[last]
+ + 4*v(n0_2)[last] + 2*v(n0_1)[last] + v(n0_0)[last]
let n1 = 1024*v(n1_10)[last] + 512*v(n1_9)[last] + 256*v(n1_8)[last] + 128*v(n1_7)[last]
+ + 64*v(n1_6)[last] + 32*v(n1_5)[last] + 16*v(n1_4)[last] + 8*v(n1_3)[last]
+ + 4*v(n1_2)[last] + 2*v(n1_1)[last] + v(n1_0)[last]
let n2 = 1024*v(n2_10)[last] + 512*v(n2_9)[last] + 256*v(n2_8)[last] + 128*v(n2_7)[last]
+ + 64*v(n2_6)[last] + 32*v(n2_5)[last] + 16*v(n2_4)[last] + 8*v(n2_3)[last]
+ + 4*v(n2_2)[last] + 2*v(n2_1)[last] + v(n2_0)[last]
let valid_end    = v(valid)[last] gt 0.5
let overflow_end = v(overflow)[last] gt 0.5
let fraction     = v(fraction_node)[0]
let half_vddd    = v(vddd)[last] / 2
echo "stamps n0 $&n0 n1 $&n1 n2 $&n2, code $&code, valid $&valid_end, overflow $&overflow_end"

* crossings in order, or a range-end copy
let converted = valid_end * (1 - overflow_end) * (n0 lt n2) * (n0 le n1) * (n1 le n2)
echo "converted = $&converted"

* A failed meas keeps its old value: the figures from the times and stamps
* are printed only with valid high at the end, the code errors only
* without overflow, so that their rows otherwise fail as not measured.
if valid_end
  meas tran start_time when v(start)=$&half_vddd rise=1
  meas tran valid_time when v(valid)=0.5 rise=1
  let first_code_us = (valid_time - start_time) * 1e6

  * supply current and energy, from the controller's en to valid
  meas tran en_time when v(en_in)=$&half_vddd rise=1
  meas tran vdda_mean avg vdda#branch from=$&en_time to=$&valid_time
  let active_ua = -vdda_mean * 1e6
  let supply_power = -(v(vdda)*vdda#branch + v(vddd_macro)*vddd_macro#branch)
  meas tran energy integ supply_power from=$&en_time to=$&valid_time
  let energy_nj = energy * 1e9

  let reference_counts = (n2 - n0) / 2

  echo "first_code_us = $&first_code_us"
  echo "active_ua = $&active_ua"
  echo "energy_nj = $&energy_nj"
  echo "reference_counts = $&reference_counts"

  if overflow_end eq 0
    let ideal = 256 * fraction
    if ideal gt 255
      let ideal = 255
    end
    let error_lsb = code - ideal

    * n1 against this design's stamps at the typical corner, as a converter
    * with a fixed offset and slope would read it: n0 78 and n2 - n0 774 half
    * periods at every fraction of make sweep at commit 964090b
    let n0_nominal    = 78
    let range_nominal = 774
    let raw_error_lsb = 256 * (n1 - n0_nominal) / range_nominal - ideal

    echo "error_lsb = $&error_lsb"
    echo "raw_error_lsb = $&raw_error_lsb"
  else
    echo "overflow set: no code error"
  end
else
  echo "valid low at the end: no code error, times or currents"
end

* run time and time points, for the sweep's table
rusage time accept rejected
.endc
