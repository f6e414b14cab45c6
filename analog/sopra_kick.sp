* ---------------------------------------------------------------------------
* sopra_kick.sp  -  enable-driven start-up one-shot
* ---------------------------------------------------------------------------
.subckt sopra_kick vdda vss en pgate

* local enable complement
xmip en_b    en      vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ minimum inverter
xmin en_b    en      vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ minimum inverter

* timer, charged while en is high, emptied at once while en is low
xmtp timer   en_b    vdda vdda sg13_lv_pmos w=0.15u l=8u      $ long L: about 0.3 us on the timer cap
xmtn timer   en_b    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ fast re-arm
xct  timer   vss     cap_cmim  w=15u l=15u                    $ timer cap, 340 fF

* armed while the timer is low
* The two short NMOS in series leak 0.16 nA at fast_hot against 6 nA for one
* 0.15/1 um device, but are weaker near the switching point (56 nA against
* 773 nA at a gate of 0.4 V, typical): the threshold rises and the kick lasts
* 4% (fast_hot) to 24% (slow_cold) longer.
xmsp  armed       timer vdda        vdda sg13_lv_pmos w=0.15u l=1u     $ long L: small crossover current
xmsn  armed       timer armed_stack vss  sg13_lv_nmos w=0.15u l=0.13u  $ short L, two in series: least leakage
xmsn2 armed_stack timer vss         vss  sg13_lv_nmos w=0.15u l=0.13u  $ as xmsn

* fire = en and armed
xmap fire_b  en      vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ minimum NAND
xmbp fire_b  armed   vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ minimum NAND
xman fire_b  en      stack vss sg13_lv_nmos w=0.3u  l=0.13u   $ minimum NAND
xmbn stack   armed   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u   $ minimum NAND
xmfp fire    fire_b  vdda vdda sg13_lv_pmos w=0.3u  l=0.13u   $ minimum inverter
xmfn fire    fire_b  vss  vss  sg13_lv_nmos w=0.15u l=0.13u   $ minimum inverter

* bounded sink on the core's PMOS gate line
* 24 um in all: three in series keeps each within the model's 10 um
xmka pgate   fire    kick1 vss sg13_lv_nmos w=0.3u  l=8u      $ bounded sink, about 2 uA
xmkb kick1   fire    kick2 vss sg13_lv_nmos w=0.3u  l=8u      $ bounded sink, middle
xmkc kick2   fire    vss  vss  sg13_lv_nmos w=0.3u  l=8u      $ bounded sink, bottom
.ends sopra_kick
