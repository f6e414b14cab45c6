* ---------------------------------------------------------------------------
* sopra_ramp.sp  -  cascoded current ramp with reset switch
* ---------------------------------------------------------------------------
.subckt sopra_ramp vdda vss en ramp_reset ibias_ramp vramp

* enable inverter
XMenp  en_b  en    vdda  vdda  sg13_lv_pmos w=0.15u l=1u  $ long L: low leakage, slow edge is fine
* Two short NMOS in series: long NMOS leak nA at 85 C, a stack far less.
XMenn1 en_b  en    en_s  vss   sg13_lv_nmos w=0.3u l=0.13u  $ short L: lowest leakage of this kit
XMenn2 en_s  en    vss   vss   sg13_lv_nmos w=0.3u l=0.13u  $ stacked against leakage

* bias input: self-cascoded diode behind the enable switch
XMsw   gate  en_b  ibias_ramp vdda sg13_lv_pmos w=1u l=0.3u  $ VSG only 0.55 V at slow_cold; 0.5 nA leakage at 85 C
XMoff  gate  en    vdda  vdda  sg13_lv_pmos w=0.15u l=1u  $ holds the mirror off in power-down
XMin   mid   gate  vdda  vdda  sg13_lv_pmos w=17u l=10u ng=17  $ 17 output fingers: 330 nA in, 387 counts at typical
XMinc  gate  gate  mid   vdda  sg13_lv_pmos w=40u l=1u ng=4  $ wide and short: 0.1 to 0.14 V VSD on the input device

* mirror output
XMout  cas   gate  vdda  vdda  sg13_lv_pmos w=2u l=10u ng=2  $ 20 um2: 1% mismatch to the input; L and finger of XMin
XMoutc vramp gate  cas   vdda  sg13_lv_pmos w=4.7u l=1u  $ 1/8.5 of the input cascode, as the mirror

* integrating capacitor
XCramp vramp vss   cap_cmim w=56.6u l=56.6u  $ 4.8 pF: 400 clocks to 0.36 V at 35 nA

* reset switch
* Shortest L: long NMOS leak more here, about 1 nA at 85 C.
XMrst  vramp ramp_reset vss vss sg13_lv_nmos w=0.3u l=0.13u  $ leakage 0.3 nA at 85 C, little charge injected
.ends sopra_ramp
