* ---------------------------------------------------------------------------
* sopra_divider.sp  -  npn13G2 diode and VBE/3 source-follower divider
* ---------------------------------------------------------------------------
.subckt sopra_divider vdda vss en_b pgate vdiv

* npn branch
xmp  vbe     pgate   vdda vdda sg13_lv_pmos w=8u l=4u ng=2    $ mirror unit of the reference
xq   vbe     vbe     vss  vss  npn13G2 Nx=1                   $ diode-connected, VBE near 0.62 V

* three NMOS of one W/L, each VGS = VBE/3 (upper two in isolated p-wells)
xms  top     en_b    vdda vdda sg13_lv_pmos w=2u l=1u         $ L 1 um: 0.3 nA off at fast_hot; W: at most 12 mV drop at 1.3 uA
* The follower's drain is at vdda. Two 8 um halves in series halve its output
* conductance, which moved vdiv by 4 mV/V with one 8 um device.
xmfa top     vbe     fmid  upper sg13_lv_nmos w=17.6u l=8u ng=2  $ W/L 1.1 as below, upper half
xmfb fmid    vbe     upper upper sg13_lv_nmos w=17.6u l=8u ng=2  $ W/L 1.1 as below, lower half
xmu  upper   upper   vdiv  vdiv  sg13_lv_nmos w=8.8u l=8u        $ 280 nA at slow_cold, 70 um2 for matching
xml  vdiv    vdiv    vss   vss   sg13_lv_nmos w=8.8u l=8u        $ same as xmu
.ends sopra_divider
