* ---------------------------------------------------------------------------
* sopra_divider.sp  -  npn13G2 diode and VBE/3 source-follower divider
* ---------------------------------------------------------------------------
.subckt sopra_divider vdda vss en_b pgate vdiv

* npn branch
xmp  vbe     pgate   vdda vdda sg13_lv_pmos w=4u l=2u         $ mirror unit of the reference
xq   vbe     vbe     vss  vss  npn13G2 Nx=1                   $ diode-connected, VBE near 0.62 V

* three equal NMOS, each VGS = VBE/3 (upper two in isolated p-wells)
xms  top     en_b    vdda vdda sg13_lv_pmos w=2u l=0.13u      $ series switch, opens in power-down
xmf  top     vbe     upper upper sg13_lv_nmos w=8u l=8u       $ 200 nA at slow_cold, 64 um2 for matching
xmu  upper   upper   vdiv vdiv  sg13_lv_nmos w=8u l=8u        $ same as follower
xml  vdiv    vdiv    vss  vss   sg13_lv_nmos w=8u l=8u        $ same as follower
.ends sopra_divider
