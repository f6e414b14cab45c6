* ---------------------------------------------------------------------------
* sopra_iref.sp  -  nano-ampere current reference with MOS resistor
* ---------------------------------------------------------------------------
.subckt sopra_iref vdda vss en en_b pgate pdiode rgate rsense ibias_ramp ibias_comp

* core loop (pdiode and pgate are one net, rsense and rgate too, split for loop tests)
xmp1  pdiode  pgate   vdda    vdda sg13_lv_pmos w=8u   l=4u   ng=2    $ mirror unit, 32 um2: its VT moves every copy
* Without the cascode xmn2's drain follows vdda, and its DIBL moves the core current
* by about 50%/V.
xmn2c pdiode  rgate   ncasc   vss  sg13_lv_nmos w=20u  l=1u   ng=2    $ cascode, wide: VDS of xmn2 at least 0.12 V when slow and cold
xmn2  ncasc   ngate   rdrain  vss  sg13_lv_nmos w=80u  l=4u   ng=8    $ eight times xmn1: VDS of MR is VT*ln8, far above the pair's mismatch
* MR is 13 um in all: two in series keeps each within the model's 10 um
xmra  rdrain  rgate   rmid    vss  sg13_lv_nmos w=1.95u l=6.5u        $ MOS resistor, W sets the core near 300 nA
xmrb  rmid    rgate   vss     vss  sg13_lv_nmos w=1.95u l=6.5u        $ MOS resistor, lower half
xmp2  ngate   pgate   vdda    vdda sg13_lv_pmos w=8u   l=4u   ng=2    $ mirror unit
xmn1  ngate   ngate   vss     vss  sg13_lv_nmos w=10u  l=4u           $ W/L 2.5: VGS above 2 VT when fast and hot

* bias transistor
xmp3 bgate   pgate   vdda    vdda sg13_lv_pmos w=8u   l=4u   ng=2    $ mirror unit
* MB is shorter and wider in W/L than MR: its higher VTH, with a steeper
* slope, flattens the temperature slope of the current (size from a scan).
* Sixteen units, four strings of four in series, keep the W/L of one unit (0.55)
* with a quarter of its VT spread.
xmb11 bgate      bgate bstring1a  vss  sg13_lv_nmos w=1.1u l=2u           $ string 1, top
xmb12 bstring1a  bgate bstring1b  vss  sg13_lv_nmos w=1.1u l=2u           $ string 1
xmb13 bstring1b  bgate bstring1c  vss  sg13_lv_nmos w=1.1u l=2u           $ string 1
xmb14 bstring1c  bgate vss        vss  sg13_lv_nmos w=1.1u l=2u           $ string 1, bottom
xmb21 bgate      bgate bstring2a  vss  sg13_lv_nmos w=1.1u l=2u           $ string 2, top
xmb22 bstring2a  bgate bstring2b  vss  sg13_lv_nmos w=1.1u l=2u           $ string 2
xmb23 bstring2b  bgate bstring2c  vss  sg13_lv_nmos w=1.1u l=2u           $ string 2
xmb24 bstring2c  bgate vss        vss  sg13_lv_nmos w=1.1u l=2u           $ string 2, bottom
xmb31 bgate      bgate bstring3a  vss  sg13_lv_nmos w=1.1u l=2u           $ string 3, top
xmb32 bstring3a  bgate bstring3b  vss  sg13_lv_nmos w=1.1u l=2u           $ string 3
xmb33 bstring3b  bgate bstring3c  vss  sg13_lv_nmos w=1.1u l=2u           $ string 3
xmb34 bstring3c  bgate vss        vss  sg13_lv_nmos w=1.1u l=2u           $ string 3, bottom
xmb41 bgate      bgate bstring4a  vss  sg13_lv_nmos w=1.1u l=2u           $ string 4, top
xmb42 bstring4a  bgate bstring4b  vss  sg13_lv_nmos w=1.1u l=2u           $ string 4
xmb43 bstring4b  bgate bstring4c  vss  sg13_lv_nmos w=1.1u l=2u           $ string 4
xmb44 bstring4c  bgate vss        vss  sg13_lv_nmos w=1.1u l=2u           $ string 4, bottom

* PTAT generator raising the gate of MR above VGS of MB
xmp4 ptail   pgate   vdda    vdda sg13_lv_pmos w=16u  l=4u   ng=4    $ two mirror units for two sides
xmd1 pmirror bgate   ptail   ptail sg13_lv_pmos w=10u l=2u           $ input side, 20 um2: its VT moves MR's gate
xmd2 rgate   rsense  ptail   ptail sg13_lv_pmos w=100u l=2u  ng=10   $ ten times xmd1: n*VT*ln10
xmm1 pmirror pmirror vss     vss  sg13_lv_nmos w=8u   l=4u   ng=2    $ mirror 1:1, 32 um2: its mismatch moves MR's gate
xmm2 rgate   pmirror vss     vss  sg13_lv_nmos w=8u   l=4u   ng=2    $ mirror 1:1, 32 um2

* power down of the inner gate lines
xmz1 bgate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage
xmz2 rgate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage
xmz3 pmirror en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage
xmz5 ngate   en_b    vss     vss  sg13_lv_nmos w=0.3u l=0.13u        $ pull-down, small leakage

* bias sinks, cascoded against the drain voltage of the loads
* The sinks run in weak inversion, where only area lowers their mismatch,
* so each is a series pair of 8 um devices within the model's range.
xmp5  cgate      pgate  vdda   vdda sg13_lv_pmos w=8u    l=4u   ng=2    $ mirror unit, 1:1 with xmp1
xmc3  cgate      cgate  sgate  vss  sg13_lv_nmos w=4u    l=4u           $ 16 um2: its mismatch moves only VDS
xmn3  sgate      sgate  smid   vss  sg13_lv_nmos w=8u    l=8u           $ 128 um2 a pair for 1%, settled at release
xmn3b smid       sgate  vss    vss  sg13_lv_nmos w=8u    l=8u           $ series half of xmn3
xmc1  ibias_ramp cgate  casc1  vss  sg13_lv_nmos w=4u    l=4u           $ cascode, copy of xmc3
xmo1  casc1      sgate  omid1  vss  sg13_lv_nmos w=8u    l=8u           $ copy of xmn3
xmo1b omid1      sgate  sink1  vss  sg13_lv_nmos w=8u    l=8u           $ copy of xmn3b
xms1  sink1      en     vss    vss  sg13_lv_nmos w=1u    l=0.13u        $ series switch, stacks the leakage
xmc2  ibias_comp cgate  casc2  vss  sg13_lv_nmos w=4u    l=4u           $ cascode, copy of xmc3
xmo2  casc2      sgate  omid2  vss  sg13_lv_nmos w=8u    l=8u           $ copy of xmn3
xmo2b omid2      sgate  sink2  vss  sg13_lv_nmos w=8u    l=8u           $ copy of xmn3b
xms2  sink2      en     vss    vss  sg13_lv_nmos w=1u    l=0.13u        $ series switch, stacks the leakage
xmz4  cgate      en_b   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u        $ pull-down, small leakage
xmz6  sgate      en_b   vss    vss  sg13_lv_nmos w=0.3u  l=0.13u        $ pull-down, small leakage
.ends sopra_iref
