* ---------------------------------------------------------------------------
* sopra_iref.sp  -  nano-ampere current reference with MOS resistor
* ---------------------------------------------------------------------------
.subckt sopra_iref vdda vss en en_b pgate pdiode rgate rsense ibias_ramp ibias_comp

* core loop (pdiode and pgate are one net, rsense and rgate too, split for loop tests)
xmp1 pdiode  pgate   vdda    vdda sg13_lv_pmos w=4u   l=2u           $ mirror unit, long L for matching
xmn2 pdiode  ngate   rdrain  vss  sg13_lv_nmos w=20u  l=1u   ng=4    $ twice xmn1: VDS of MR is n*VT*ln2
xmr  rdrain  rgate   vss     vss  sg13_lv_nmos w=2u   l=13u          $ MOS resistor, W/L sets about 270 nA
xmp2 ngate   pgate   vdda    vdda sg13_lv_pmos w=4u   l=2u           $ mirror unit
xmn1 ngate   ngate   vss     vss  sg13_lv_nmos w=10u  l=1u   ng=2    $ weak inversion at 260 nA

* bias transistor
xmp3 bgate   pgate   vdda    vdda sg13_lv_pmos w=4u   l=2u           $ mirror unit
* MB is shorter and wider in W/L than MR: its higher VTH, with a steeper
* slope, flattens the temperature slope of the current (size from a scan).
xmb  bgate   bgate   vss     vss  sg13_lv_nmos w=0.7u l=2u           $ zero slope of the current

* PTAT generator raising the gate of MR above VGS of MB
xmp4 ptail   pgate   vdda    vdda sg13_lv_pmos w=8u   l=2u   ng=2    $ two mirror units for two sides
xmd1 pmirror bgate   ptail   ptail sg13_lv_pmos w=5u  l=1u           $ input side, unit width
xmd2 rgate   rsense  ptail   ptail sg13_lv_pmos w=50u l=1u   ng=10   $ ten times xmd1: n*VT*ln10
xmm1 pmirror pmirror vss     vss  sg13_lv_nmos w=4u   l=2u           $ mirror 1:1
xmm2 rgate   pmirror vss     vss  sg13_lv_nmos w=4u   l=2u           $ mirror 1:1

* power down of the inner gate lines
xmz1 bgate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage
xmz2 rgate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage
xmz3 pmirror en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage
xmz5 ngate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage

* bias sinks, cascoded against the drain voltage of the loads
xmp5 cgate   pgate   vdda    vdda sg13_lv_pmos w=4u   l=2u           $ mirror unit
xmc3 cgate   cgate   sgate   vss  sg13_lv_nmos w=4u   l=4u           $ cascode bias, same as the sinks
xmn3 sgate   sgate   vss     vss  sg13_lv_nmos w=4u   l=4u           $ 16 um2 for matching
xmc1 ibias_ramp cgate casc1  vss  sg13_lv_nmos w=4u   l=4u           $ cascode, copy of xmc3
xmo1 casc1   sgate   sink1   vss  sg13_lv_nmos w=4u   l=4u           $ copy of xmn3
xms1 sink1   en      vss     vss  sg13_lv_nmos w=1u   l=0.13u        $ series switch, stacks the leakage
xmc2 ibias_comp cgate casc2  vss  sg13_lv_nmos w=4u   l=4u           $ cascode, copy of xmc3
xmo2 casc2   sgate   sink2   vss  sg13_lv_nmos w=4u   l=4u           $ copy of xmn3
xms2 sink2   en      vss     vss  sg13_lv_nmos w=1u   l=0.13u        $ series switch, stacks the leakage
xmz4 cgate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage
xmz6 sgate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage

* wire loads
xcw1  ngate   vss cparasitic c=4f                                $ across the core
xcw2  rdrain  vss cparasitic c=2f                                $ short local net
xcw3  rgate   vss cparasitic c=3f                                $ generator to MR
xcw4  bgate   vss cparasitic c=3f                                $ MB to generator
xcw5  ptail   vss cparasitic c=2f                                $ short local net
xcw6  pmirror vss cparasitic c=2f                                $ short local net
xcw7  cgate   vss cparasitic c=3f                                $ along the sinks
xcw8  sgate   vss cparasitic c=3f                                $ along the sinks
xcw9  casc1   vss cparasitic c=1f                                $ short local net
xcw10 casc2   vss cparasitic c=1f                                $ short local net
xcw11 sink1   vss cparasitic c=1f                                $ short local net
xcw12 sink2   vss cparasitic c=1f                                $ short local net
.ends sopra_iref
