* ---------------------------------------------------------------------------
* sopra_ref.sp  -  resistorless sub-bandgap reference with bias sinks
* ---------------------------------------------------------------------------
.include sopra_iref.sp
.include sopra_kick.sp
.include sopra_divider.sp
.include sopra_ptat.sp

* Each loop passes one pair of ports (pgate/pdiode, rgate/rsense,
* step/step_sense, vref/vref_sense); sopra_ref joins every pair, a loop
* test opens one.
.subckt sopra_ref_core vdda vss en vref vref_sense ibias_ramp ibias_comp
+ pgate pdiode rgate rsense step step_sense

* enable complement
xmip en_b  en    vdda vdda sg13_lv_pmos w=0.3u  l=0.13u     $ minimum inverter
xmin en_b  en    vss  vss  sg13_lv_nmos w=0.15u l=0.13u     $ minimum inverter

* power down of the shared gate line
xmup pgate en    vdda vdda sg13_lv_pmos w=0.3u  l=0.13u     $ pull-up, small leakage

* blocks
xiref    vdda vss en en_b pgate pdiode rgate rsense ibias_ramp ibias_comp sopra_iref
xkick    vdda vss en pgate sopra_kick
xdivider vdda vss en_b pgate vdiv sopra_divider
xptat    vdda vss en_b pgate vdiv step step_sense vref vref_sense sopra_ptat
.ends sopra_ref_core

.subckt sopra_ref vdda vss en vref ibias_ramp ibias_comp
xcore vdda vss en vref vref ibias_ramp ibias_comp pgate pgate rgate rgate step step sopra_ref_core
.ends sopra_ref
