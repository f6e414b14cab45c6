sopra_ref line regulation, PSRR and output noise
* ---------------------------------------------------------------------------
* ref_supply.sp  -  vref against supply, PSRR and noise from .ac, .noise
* ---------------------------------------------------------------------------
.options sparse

.param supply = {vdd}

* supply with an AC source for PSRR and noise, enable through 1 kOhm:
* high for the operating point, a rising edge at 1 us in each transient,
* at the level of the stepped supply
* The transients start from 0 V (uic) with the supply powered up in
* 100 ns: their operating point with the reference off fails at -40 C and
* falls back to a transient one with undefined states.
vdd  vdda 0 dc {supply} ac 1 pwl(0 0 100n {supply})
ven  en_source 0 dc {supply} pwl(0 0 1u 0 1.001u {supply})
ren  en_source en 1k

* device under test
xdut vdda 0 en vref ibias_ramp ibias_comp sopra_ref

* bias loads: diode-connected PMOS as at the ramp and comparator inputs
xlramp ibias_ramp ibias_ramp vdda vdda sg13_lv_pmos w=2u l=4u
xlcomp ibias_comp ibias_comp vdda vdda sg13_lv_pmos w=2u l=4u

* vref load: mux transmission gate, selected, into the comparator gate
xtgn vref  vdda  mux_out 0    sg13_lv_nmos w=1u l=0.13u
xtgp vref  0     mux_out vdda sg13_lv_pmos w=2u l=0.13u
xcin tail_source mux_out tail_source tail_source sg13_lv_pmos w=3u l=3u
vtail tail_source 0 0.75
xcw  mux_out 0 cparasitic c=5f

* live operating point, not the zero-current one
.nodeset v(xdut.pgate)=0.8

.control
* PSRR at the corner's supply; vref is printed to show the live point
op
let op_vref_v = v(vref)
echo "op_vref_v = $&op_vref_v"
ac dec 10 10 100meg
let gain = mag(v(vref))
meas ac gain_1k   find gain at=1k
meas ac gain_100k find gain at=100k
let psrr_1khz_db   = -20 * log10(gain_1k)
let psrr_100khz_db = -20 * log10(gain_100k)
echo "psrr_1khz_db = $&psrr_1khz_db"
echo "psrr_100khz_db = $&psrr_100khz_db"

* output noise over 100 Hz to 10 MHz
noise v(vref) vdd dec 10 100 10meg
setplot noise2
let noise_uv = onoise_total * 1e6
echo "noise_uv = $&noise_uv"

* line regulation: a start-up transient at each end of the supply range
save v(vref)
foreach level 1.08 1.32
  alterparam supply = $level
  reset
  tran 20n 12u 0 10n uic
  meas tran vend find v(vref) at=12u
  set vref_$level = $&vend
  echo "supply_v = $level vref_v = $&vend"
end
let line_mv_per_v = ($vref_1.32 - $vref_1.08) / 0.24 * 1e3
echo "line_mv_per_v = $&line_mv_per_v"
.endc
.end
