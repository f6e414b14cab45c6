* ---------------------------------------------------------------------------
* sopra_comp.sp  -  two-stage comparator with built-in offset
* ---------------------------------------------------------------------------
.subckt sopra_comp vdda vss en ibias_comp inp inn out

* enable inverter
XMenp  en_b  en    vdda  vdda  sg13_lv_pmos w=0.15u l=1u  $ long L: low leakage, slow edge is fine
* Two short NMOS in series: long NMOS leak nA at 85 C, a stack far less.
XMenn1 en_b  en    en_s  vss   sg13_lv_nmos w=0.3u l=0.13u  $ short L: lowest leakage of this kit
XMenn2 en_s  en    vss   vss   sg13_lv_nmos w=0.3u l=0.13u  $ stacked against leakage

* delayed enable for the output clamp
* The first stage starts with d2 ahead of d1; the clamp holds out low until it settles.
* 16 um in all: two in series keeps each within the model's 10 um
XMdlya dly_m en_b  vdda  vdda  sg13_lv_pmos w=0.15u l=8u  $ weak pull-up: clamp released about 0.2 us after en
XMdlyb en_d  en_b  dly_m vdda  sg13_lv_pmos w=0.15u l=8u
XMdlyn en_d  en_b  vss   vss   sg13_lv_nmos w=0.3u l=0.13u
XCdly  en_d  vss   cap_cmim w=8u l=8u  $ 96 fF sets the delay; a MIM cap has no gate leakage

* bias input behind the enable switch
XMsw   pbias en_b  ibias_comp vdda sg13_lv_pmos w=1u l=0.3u  $ VSG only 0.57 V at slow_cold; 0.5 nA leakage at 85 C
XMoff  pbias en    vdda  vdda  sg13_lv_pmos w=0.15u l=1u
XMbias pbias pbias vdda  vdda  sg13_lv_pmos w=2u l=4u ng=2  $ long L for matching; the tail mirrors it 1.5:1; 1 um fingers, T B T B T

* tail and input pair, bodies on the common source
XMtail tail  pbias vdda  vdda  sg13_lv_pmos w=3u l=4u ng=3  $ 1.5 x bias: 490 nA tail for speed; three 1 um fingers
XMinp  d1    inp   tail  tail  sg13_lv_pmos w=6u l=3u ng=2  $ twice the width: built-in offset, 35 mV at 27 C; two 3 um fingers, A B A
XMinn  d2    inn   tail  tail  sg13_lv_pmos w=3u l=3u  $ 9 um2 against mismatch

* NMOS mirror load
XMld1  d1    d1    vss   vss   sg13_lv_nmos w=2u l=4u ng=2  $ low VGS: pair VSD at least 0.11 V with its gates at 0 V; 1 um fingers, A B B A
XMld2  d2    d1    vss   vss   sg13_lv_nmos w=2u l=4u ng=2  $ matched to the diode side

* second stage
XMcs   cs_s  d2    vss   vss   sg13_lv_nmos w=0.5u l=0.5u  $ short L: half the gate load on d2 of L = 1 um, twice the pull on o1
XMcsen o1    en    cs_s  vss   sg13_lv_nmos w=0.5u l=0.13u
XMsrc  o1    pbias vdda  vdda  sg13_lv_pmos w=0.4u l=1u  $ about 250 nA, twice 0.2 um: slews o1's drawn wiring twice as fast

* output inverter
XMinvp out   o1    vdda  vdda  sg13_lv_pmos w=0.3u l=0.3u  $ small gate on o1, low leakage
XMinvn out   o1    vss   vss   sg13_lv_nmos w=0.3u l=0.13u  $ small gate on o1, shortest L leaks least

* power-down clamps
XMpo   o1    en_d  vdda  vdda  sg13_lv_pmos w=0.15u l=0.5u  $ low leakage
XMpd2  d2    en_b  vss   vss   sg13_lv_nmos w=0.3u l=0.13u  $ shortest L leaks least

.ends sopra_comp
