* ---------------------------------------------------------------------------
* sopra_shift.sp  -  enable level shifter from vddd to vdda
* ---------------------------------------------------------------------------
* The output swings to vdda for any vddd from 1.08 to 1.32 V, above or below
* vdda, so no PMOS gate on vdda sits at the logic's level.
.subckt sopra_shift vdda vddd vss in out

* input complement on vddd
* Pull-downs are two short NMOS in series: long NMOS leak nA at 85 C.
XMip   in_b       in      vddd vddd sg13_lv_pmos w=0.15u l=1u     $ long L: low leakage
XMin1  in_b       in      in_stack vss sg13_lv_nmos w=0.3u l=0.13u  $ short L: lowest leakage of this kit
XMin2  in_stack   in      vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ stacked against leakage

* cross-coupled latch on vdda
* The NMOS pull-downs see at least 1.08 V on their gates and overpower the
* long PMOS loads at every corner, with vddd 0.24 V under vdda too.
XMpset   shift_b  shift   vdda vdda sg13_lv_pmos w=0.15u l=1u     $ weak load, low leakage
XMpreset shift    shift_b vdda vdda sg13_lv_pmos w=0.15u l=1u     $ weak load, low leakage
XMnset1  shift_b  in      set_stack   vss sg13_lv_nmos w=0.3u l=0.13u  $ off in power-down: stacked
XMnset2  set_stack in     vss         vss sg13_lv_nmos w=0.3u l=0.13u  $ stacked against leakage
XMnrst1  shift    in_b    reset_stack vss sg13_lv_nmos w=0.3u l=0.13u  $ as the set side
XMnrst2  reset_stack in_b vss         vss sg13_lv_nmos w=0.3u l=0.13u  $ as the set side

* hold while vddd is missing
* With vddd at 0 V all four pull-downs are off and the latch settles by
* leakage, so a slow vdda ramp could raise the enable. logic_off follows
* vdda until vddd comes up and then clamps shift low.
XMdp1  logic_off_stack vddd vdda vdda sg13_lv_pmos w=0.15u l=8u   $ long L: 1.5 nA for the pair at fast_hot, vddd 0.24 V below vdda
XMdp2  logic_off  vddd    logic_off_stack vdda sg13_lv_pmos w=0.15u l=8u  $ stacked against that current
XMdn   logic_off  vddd    vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ wins against the PMOS stack
XMclamp shift     logic_off vss vss sg13_lv_nmos w=0.3u  l=0.13u  $ overpowers XMpreset

* output driver on vdda
XMop   out        shift_b vdda vdda sg13_lv_pmos w=0.3u  l=0.5u   $ en edge in ns into nine gates; L 0.5 um leaks least
XMon   out        shift_b vss  vss  sg13_lv_nmos w=0.3u  l=0.13u  $ holds the enable low

* wire loads
XCwinb   in_b        vss cparasitic c=1f
XCwsh    shift       vss cparasitic c=1f
XCwshb   shift_b     vss cparasitic c=1f
XCwks    set_stack   vss cparasitic c=0.5f
XCwkr    reset_stack vss cparasitic c=0.5f
XCwki    in_stack    vss cparasitic c=0.5f
XCwlo    logic_off   vss cparasitic c=1f
XCwlk    logic_off_stack vss cparasitic c=0.5f
.ends sopra_shift
