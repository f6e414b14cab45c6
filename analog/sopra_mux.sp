* ---------------------------------------------------------------------------
* sopra_mux.sp  -  three-way transmission-gate input multiplexer
* ---------------------------------------------------------------------------
.subckt sopra_mux vdda vss sel_ground sel_input sel_reference ground vin vref out

* local complements
* Pull-downs are two short NMOS in series: long NMOS leak nA at 85 C.
XMigp  selb_ground     sel_ground    vdda            vdda sg13_lv_pmos w=0.15u l=1u     $ long L: low leakage
XMign1 selb_ground     sel_ground    stack_ground    vss  sg13_lv_nmos w=0.3u  l=0.13u  $ short L: lowest leakage of this kit
XMign2 stack_ground    sel_ground    vss             vss  sg13_lv_nmos w=0.3u  l=0.13u  $ stacked against leakage
XMiip  selb_input      sel_input     vdda            vdda sg13_lv_pmos w=0.15u l=1u     $ long L: low leakage
XMiin1 selb_input      sel_input     stack_input     vss  sg13_lv_nmos w=0.3u  l=0.13u  $ short L: lowest leakage of this kit
XMiin2 stack_input     sel_input     vss             vss  sg13_lv_nmos w=0.3u  l=0.13u  $ stacked against leakage
XMirp  selb_reference  sel_reference vdda            vdda sg13_lv_pmos w=0.15u l=1u     $ long L: low leakage
XMirn1 selb_reference  sel_reference stack_reference vss  sg13_lv_nmos w=0.3u  l=0.13u  $ short L: lowest leakage of this kit
XMirn2 stack_reference sel_reference vss             vss  sg13_lv_nmos w=0.3u  l=0.13u  $ stacked against leakage

* transmission gates
* NMOS at the shortest L and PMOS at 0.5 um leak least at 85 C.
XMgn   out sel_ground     ground vss  sg13_lv_nmos w=0.3u l=0.13u  $ small: little charge kicked back
XMgp   out selb_ground    ground vdda sg13_lv_pmos w=0.3u l=0.5u   $ small: little charge kicked back
XMin   out sel_input      vin    vss  sg13_lv_nmos w=0.3u l=0.13u  $ small: little kickback through 10 kOhm
XMip   out selb_input     vin    vdda sg13_lv_pmos w=0.3u l=0.5u   $ small: little kickback through 10 kOhm
XMrn   out sel_reference  vref   vss  sg13_lv_nmos w=0.3u l=0.13u  $ small: little kickback onto vref
XMrp   out selb_reference vref   vdda sg13_lv_pmos w=0.3u l=0.5u   $ small: little kickback onto vref

* wire loads
XCwsg  selb_ground     vss cparasitic c=2f
XCwsi  selb_input      vss cparasitic c=2f
XCwsr  selb_reference  vss cparasitic c=2f
XCwkg  stack_ground    vss cparasitic c=1f
XCwki  stack_input     vss cparasitic c=1f
XCwkr  stack_reference vss cparasitic c=1f
XCwout out             vss cparasitic c=3f
.ends sopra_mux
