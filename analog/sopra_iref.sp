* ---------------------------------------------------------------------------
* sopra_iref.sp  -  nano-ampere current reference with MOS resistor
* ---------------------------------------------------------------------------
.subckt sopra_iref vdda vss en en_b pgate pdiode rgate rsense ibias_ramp ibias_comp

* core loop (pdiode and pgate are one net, rsense and rgate too, split for loop tests)
xmp1 pdiode  pgate   vdda    vdda sg13_lv_pmos w=4u   l=2u           $ mirror unit, long L for matching
xmn2 pdiode  ngate   rdrain  vss  sg13_lv_nmos w=20u  l=1u   ng=4    $ twice xmn1: VDS of MR is n*VT*ln2
* MR is 13 um in all: two in series keeps each within the model's 10 um
xmra rdrain  rgate   rmid    vss  sg13_lv_nmos w=2.8u l=6.5u         $ MOS resistor, W sets the 250 nA floor at slow_cold
xmrb rmid    rgate   vss     vss  sg13_lv_nmos w=2.8u l=6.5u         $ MOS resistor, lower half
xmp2 ngate   pgate   vdda    vdda sg13_lv_pmos w=4u   l=2u           $ mirror unit
xmn1 ngate   ngate   vss     vss  sg13_lv_nmos w=10u  l=1u   ng=2    $ weak inversion at 260 nA

* bias transistor
xmp3 bgate   pgate   vdda    vdda sg13_lv_pmos w=4u   l=2u           $ mirror unit
* MB is shorter and wider in W/L than MR: its higher VTH, with a steeper
* slope, flattens the temperature slope of the current (size from a scan).
xmba bgate   bgate   bmid1   vss  sg13_lv_nmos w=1.1u l=2u           $ four units, 2 x 2: MB's mismatch sets the spread of the current
xmbb bmid1   bgate   vss     vss  sg13_lv_nmos w=1.1u l=2u           $ series half of xmba
xmbc bgate   bgate   bmid2   vss  sg13_lv_nmos w=1.1u l=2u           $ parallel copy of xmba
xmbd bmid2   bgate   vss     vss  sg13_lv_nmos w=1.1u l=2u           $ series half of xmbc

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
* The sinks run in weak inversion, where only area lowers their mismatch,
* so each is a series pair of 8 um devices within the model's range.
xmp5  cgate      pgate  vdda   vdda sg13_lv_pmos w=5.95u l=3u           $ 18 um2 for 1% matching, W for 1:1 with xmp1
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
