sopra_ref loop phase margins
* ---------------------------------------------------------------------------
* ref_loops.sp  -  phase margin of each reference loop, Tian's method
* ---------------------------------------------------------------------------

* Run by benches/ref_loops.py, which includes the extracted sopra_ref and
* its four opened copies (sopra_ref_open_NET, the loop's two nets as the
* last ports). xref is the cell as drawn, closed.

* supply and static enable
vdd  vdda 0 {vdd}
ven  en_source 0 {vdd}
ren  en_source en 1k

* closed reference, for the operating point of the copies
xref   vdda 0 en vref ibr ibc sopra_ref
xlr    ibr ibr vdda vdda sg13_lv_pmos w=2u l=4u
xlc    ibc ibc vdda vdda sg13_lv_pmos w=2u l=4u

* Four copies of the drawn reference, each with one loop opened by a
* probe: vprobe in series from the driving node to the sensing node, iprobe
* into the sensing node.
xcore  vdda 0 en vref_c ibr_c ibc_c pgate_c pdiode_c sopra_ref_open_pgate
vpc    pgate_c pdiode_c dc 0 ac 0
ipc    0 pgate_c dc 0 ac 0

xfirst vdda 0 en vref_f ibr_f ibc_f step_f ssense_f sopra_ref_open_step
vpf    ssense_f step_f dc 0 ac 0
ipf    0 ssense_f dc 0 ac 0

xsecond vdda 0 en vref_s ibr_s ibc_s vsense_s sopra_ref_open_vref
vps    vsense_s vref_s dc 0 ac 0
ips    0 vsense_s dc 0 ac 0

xrgate vdda 0 en vref_r ibr_r ibc_r rgate_r rsense_r sopra_ref_open_rgate
vpr    rsense_r rgate_r dc 0 ac 0
ipr    0 rsense_r dc 0 ac 0

* loads as in the circuit: bias loads and the mux and comparator on vref
xlr_c ibr_c ibr_c vdda vdda sg13_lv_pmos w=2u l=4u
xlc_c ibc_c ibc_c vdda vdda sg13_lv_pmos w=2u l=4u
xlr_f ibr_f ibr_f vdda vdda sg13_lv_pmos w=2u l=4u
xlc_f ibc_f ibc_f vdda vdda sg13_lv_pmos w=2u l=4u
xlr_s ibr_s ibr_s vdda vdda sg13_lv_pmos w=2u l=4u
xlc_s ibc_s ibc_s vdda vdda sg13_lv_pmos w=2u l=4u
xlr_r ibr_r ibr_r vdda vdda sg13_lv_pmos w=2u l=4u
xlc_r ibc_r ibc_r vdda vdda sg13_lv_pmos w=2u l=4u
xtgn  vref_s vdda mux_s 0    sg13_lv_nmos w=1u l=0.13u
xtgp  vref_s 0    mux_s vdda sg13_lv_pmos w=2u l=0.13u
xcin  tail_source mux_s tail_source tail_source sg13_lv_pmos w=3u l=3u
xcw   mux_s 0 cparasitic c=5f
xtgn_r vref_r vdda mux_r 0    sg13_lv_nmos w=1u l=0.13u
xtgp_r vref_r 0    mux_r vdda sg13_lv_pmos w=2u l=0.13u
xcin_r tail_source mux_r tail_source tail_source sg13_lv_pmos w=3u l=3u
xcw_r  mux_r 0 cparasitic c=5f
vtail tail_source 0 0.75

* live operating point, not the zero-current one
.nodeset v(xref.pgate)=0.8 v(pgate_c)=0.8 v(xfirst.pgate)=0.8 v(xsecond.pgate)=0.8 v(xrgate.pgate)=0.8

.control
* operating point of the opened copies against the closed reference
op
let shift_core_uv   = (v(vref_c) - v(vref))*1e6
let shift_first_uv  = (v(vref_f) - v(vref))*1e6
let shift_second_uv = (v(vref_s) - v(vref))*1e6
let shift_rgate_uv  = (v(vref_r) - v(vref))*1e6
echo "vref shift of the opened copies, uV: $&shift_core_uv $&shift_first_uv $&shift_second_uv $&shift_rgate_uv"

* run 1: voltage probes on, run 2: current probes on
alter @vpc[acmag] = 1
alter @vpf[acmag] = 1
alter @vps[acmag] = 1
alter @vpr[acmag] = 1
ac dec 20 1 1g
alter @vpc[acmag] = 0
alter @vpf[acmag] = 0
alter @vps[acmag] = 0
alter @vpr[acmag] = 0
alter @ipc[acmag] = 1
alter @ipf[acmag] = 1
alter @ips[acmag] = 1
alter @ipr[acmag] = 1
ac dec 20 1 1g

* loop gain from both runs at each probe: sense node, drive node, probe

* core loop
let vsense1 = ac1.v(pgate_c)
let vdrive1 = ac1.v(pdiode_c)
let iprobe1 = -ac1.i(vpc)
let vsense2 = ac2.v(pgate_c)
let iprobe2 = -ac2.i(vpc)
let gain = (vdrive1*iprobe2 - vsense2*iprobe1)/(vsense2*iprobe1 - vsense1*iprobe2)
let zload = vsense1/iprobe1
let zsource = -vsense2*(1 + gain)/iprobe2
let loopgain_core = gain*zload/(zload + zsource)
let loopmag_core = mag(loopgain_core)
let loopphase_core = cph(loopgain_core)*180/pi
meas ac unity_core when loopmag_core=1 fall=1
meas ac phase_core find loopphase_core at=unity_core
let margin_core = 180 + phase_core
echo "phase_margin_deg = $&margin_core"

* first loop
let vsense1 = ac1.v(ssense_f)
let vdrive1 = ac1.v(step_f)
let iprobe1 = -ac1.i(vpf)
let vsense2 = ac2.v(ssense_f)
let iprobe2 = -ac2.i(vpf)
let gain = (vdrive1*iprobe2 - vsense2*iprobe1)/(vsense2*iprobe1 - vsense1*iprobe2)
let zload = vsense1/iprobe1
let zsource = -vsense2*(1 + gain)/iprobe2
let loopgain_first = gain*zload/(zload + zsource)
let loopmag_first = mag(loopgain_first)
let loopphase_first = cph(loopgain_first)*180/pi
meas ac unity_first when loopmag_first=1 fall=1
meas ac phase_first find loopphase_first at=unity_first
let margin_first = 180 + phase_first
echo "phase_margin_deg = $&margin_first"

* second loop
let vsense1 = ac1.v(vsense_s)
let vdrive1 = ac1.v(vref_s)
let iprobe1 = -ac1.i(vps)
let vsense2 = ac2.v(vsense_s)
let iprobe2 = -ac2.i(vps)
let gain = (vdrive1*iprobe2 - vsense2*iprobe1)/(vsense2*iprobe1 - vsense1*iprobe2)
let zload = vsense1/iprobe1
let zsource = -vsense2*(1 + gain)/iprobe2
let loopgain_second = gain*zload/(zload + zsource)
let loopmag_second = mag(loopgain_second)
let loopphase_second = cph(loopgain_second)*180/pi
meas ac unity_second when loopmag_second=1 fall=1
meas ac phase_second find loopphase_second at=unity_second
let margin_second = 180 + phase_second
echo "phase_margin_deg = $&margin_second"

* loop of the generator raising the gate of MR
let vsense1 = ac1.v(rsense_r)
let vdrive1 = ac1.v(rgate_r)
let iprobe1 = -ac1.i(vpr)
let vsense2 = ac2.v(rsense_r)
let iprobe2 = -ac2.i(vpr)
let gain = (vdrive1*iprobe2 - vsense2*iprobe1)/(vsense2*iprobe1 - vsense1*iprobe2)
let zload = vsense1/iprobe1
let zsource = -vsense2*(1 + gain)/iprobe2
let loopgain_rgate = gain*zload/(zload + zsource)
let loopmag_rgate = mag(loopgain_rgate)
let loopphase_rgate = cph(loopgain_rgate)*180/pi
meas ac unity_rgate when loopmag_rgate=1 fall=1
meas ac phase_rgate find loopphase_rgate at=unity_rgate
let margin_rgate = 180 + phase_rgate
echo "phase_margin_deg = $&margin_rgate"
.endc
.end
