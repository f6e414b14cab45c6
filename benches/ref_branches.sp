sopra_ref branch currents
* ---------------------------------------------------------------------------
* ref_branches.sp  -  divider, weakest branch and supply current
* ---------------------------------------------------------------------------

* Branch currents are probed by device name, which only the schematic keeps,
* so the core here is sopra_ref_core from the schematic with its loops joined.
.include ../analog/sopra_ref.sp

* supplies, powered up in 100 ns: the bias loads have their own, so vdd
* feeds the core alone
* Every run starts from 0 V (uic): an operating point with the reference off
* fails at -40 C and falls back to a transient one with undefined states.
vdd   vdda 0 pwl(0 0 100n {vdd})
vload vload 0 pwl(0 0 100n {vdd})
ven   en_source 0 pwl(0 0 1u 0 1.001u {vdd})
ren   en_source en 1k

* device under test
xdut vdda 0 en vref vref ibias_ramp ibias_comp pgate pgate rgate rgate step step sopra_ref_core

* bias loads: diode-connected PMOS as at the ramp and comparator inputs
xlramp ibias_ramp ibias_ramp vload vload sg13_lv_pmos w=2u l=4u
xlcomp ibias_comp ibias_comp vload vload sg13_lv_pmos w=2u l=4u

* vref load: mux transmission gate, selected, into the comparator gate
xtgn vref  vdda  mux_out 0    sg13_lv_nmos w=1u l=0.13u
xtgp vref  0     mux_out vdda sg13_lv_pmos w=2u l=0.13u
xcin tail_source mux_out tail_source tail_source sg13_lv_pmos w=3u l=3u
vtail tail_source 0 0.75
xcw  mux_out 0 cparasitic c=5f

.save v(vref) i(vdd)
.save @n.xdut.xiref.xmp1.nsg13_lv_pmos[ids]
.save @n.xdut.xiref.xmp2.nsg13_lv_pmos[ids]
.save @n.xdut.xiref.xmp3.nsg13_lv_pmos[ids]
.save @n.xdut.xiref.xmd1.nsg13_lv_pmos[ids]
.save @n.xdut.xiref.xmd2.nsg13_lv_pmos[ids]
.save @n.xdut.xiref.xmp5.nsg13_lv_pmos[ids]
.save @n.xdut.xiref.xmo1.nsg13_lv_nmos[ids]
.save @n.xdut.xiref.xmo2.nsg13_lv_nmos[ids]
.save @n.xdut.xdivider.xmp.nsg13_lv_pmos[ids]
.save @n.xdut.xdivider.xml.nsg13_lv_nmos[ids]
.save @n.xdut.xptat.xa1.nsg13_lv_pmos[ids]
.save @n.xdut.xptat.xb1.nsg13_lv_pmos[ids]
.save @n.xdut.xptat.xa2.nsg13_lv_pmos[ids]
.save @n.xdut.xptat.xb2.nsg13_lv_pmos[ids]

* a 5 ns step limit: the npn13G2 stalls at start-up, cold or under mismatch
.tran 20n 15u 0 5n uic

.control
run
* branch currents at the end, in nA
let core_left   = @n.xdut.xiref.xmp1.nsg13_lv_pmos[ids]*1e9
let core_right  = @n.xdut.xiref.xmp2.nsg13_lv_pmos[ids]*1e9
let bias        = @n.xdut.xiref.xmp3.nsg13_lv_pmos[ids]*1e9
let raise_in    = @n.xdut.xiref.xmd1.nsg13_lv_pmos[ids]*1e9
let raise_out   = @n.xdut.xiref.xmd2.nsg13_lv_pmos[ids]*1e9
let sink_gate   = @n.xdut.xiref.xmp5.nsg13_lv_pmos[ids]*1e9
let sink_ramp   = @n.xdut.xiref.xmo1.nsg13_lv_nmos[ids]*1e9
let sink_comp   = @n.xdut.xiref.xmo2.nsg13_lv_nmos[ids]*1e9
let npn         = @n.xdut.xdivider.xmp.nsg13_lv_pmos[ids]*1e9
let divider     = @n.xdut.xdivider.xml.nsg13_lv_nmos[ids]*1e9
let first_in    = @n.xdut.xptat.xa1.nsg13_lv_pmos[ids]*1e9
let first_out   = @n.xdut.xptat.xb1.nsg13_lv_pmos[ids]*1e9
let second_in   = @n.xdut.xptat.xa2.nsg13_lv_pmos[ids]*1e9
let second_out  = @n.xdut.xptat.xb2.nsg13_lv_pmos[ids]*1e9
let branches = vector(14)
let branches[0]  = core_left[length(core_left)-1]
let branches[1]  = core_right[length(core_right)-1]
let branches[2]  = bias[length(bias)-1]
let branches[3]  = raise_in[length(raise_in)-1]
let branches[4]  = raise_out[length(raise_out)-1]
let branches[5]  = sink_gate[length(sink_gate)-1]
let branches[6]  = sink_ramp[length(sink_ramp)-1]
let branches[7]  = sink_comp[length(sink_comp)-1]
let branches[8]  = npn[length(npn)-1]
let branches[9]  = divider[length(divider)-1]
let branches[10] = first_in[length(first_in)-1]
let branches[11] = first_out[length(first_out)-1]
let branches[12] = second_in[length(second_in)-1]
let branches[13] = second_out[length(second_out)-1]
print branches
let divider_na = branches[9]
let min_branch_na = vecmin(branches)

* name of the smallest branch, for the crossings table
set names = ( core_left core_right bias raise_in raise_out sink_gate sink_ramp sink_comp
+ npn divider first_in first_out second_in second_out )
let index = 0
foreach name $names
  if branches[index] eq min_branch_na
    echo "smallest branch: $name"
  end
  let index = index + 1
end

* settled supply current of the core
let idd = -i(vdd)
meas tran supply avg idd from=13u to=15u
let ref_supply_ua = supply*1e6

echo "divider_na = $&divider_na"
echo "min_branch_na = $&min_branch_na"
echo "ref_supply_ua = $&ref_supply_ua"
.endc
.end
