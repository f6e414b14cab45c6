* ---------------------------------------------------------------------------
* sopra_ptat.sp  -  two stacked gate-to-gate PTAT followers
* ---------------------------------------------------------------------------
.subckt sopra_ptat vdda vss en_b pgate vdiv step step_sense vref vref_sense

* first follower, vdiv to step (step_sense and vref_sense close the loops in sopra_ref)
xt1  tail1   pgate   vdda  vdda  sg13_lv_pmos w=16u l=4u  ng=4   $ two mirror units for two sides
xa1  mirror1 vdiv    tail1 tail1 sg13_lv_pmos w=8u  l=2u  ng=2   $ input side, 16 um2
xb1  step    step_sense tail1 tail1 sg13_lv_pmos w=92u l=2u ng=23 $ K = 11.5 to xa1, zero slope
xm1a mirror1 mirror1 vss   vss   sg13_lv_nmos w=4u  l=4u  ng=2   $ mirror 1:1, 16 um2, two fingers for ABBA
xm1b step    mirror1 vss   vss   sg13_lv_nmos w=4u  l=4u  ng=2   $ mirror 1:1, 16 um2, two fingers for ABBA
xc1  step    vss     cap_cmim  w=15u l=15u                       $ output pole of the first follower

* second follower, step to vref
xt2  tail2   pgate   vdda  vdda  sg13_lv_pmos w=16u l=4u  ng=4   $ two mirror units for two sides
xa2  mirror2 step    tail2 tail2 sg13_lv_pmos w=8u  l=2u  ng=2   $ input side, 16 um2
xb2  vref    vref_sense tail2 tail2 sg13_lv_pmos w=92u l=2u ng=23 $ K = 11.5 to xa2, zero slope
xm2a mirror2 mirror2 vss   vss   sg13_lv_nmos w=4u  l=4u  ng=2   $ mirror 1:1, 16 um2, two fingers for ABBA
xm2b vref    mirror2 vss   vss   sg13_lv_nmos w=4u  l=4u  ng=2   $ mirror 1:1, 16 um2, two fingers for ABBA
xc2  vref    vss     cap_cmim  w=36u l=36u                       $ vref decoupling, about 2 pF

* power down of the mirror gates
xz1  mirror1 en_b    vss   vss   sg13_lv_nmos w=0.3u l=0.13u     $ pull-down, small leakage
xz2  mirror2 en_b    vss   vss   sg13_lv_nmos w=0.3u l=0.13u     $ pull-down, small leakage
.ends sopra_ptat
