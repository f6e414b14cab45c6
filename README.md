# SOPRA

SOPRA is a duty-cycled 8-bit single-slope ADC for IHP SG13G2 sensor nodes, with its own
resistorless sub-bandgap reference. It wakes from power-down on `start`, lets the reference
settle for 25 us, releases one ramp and stamps three crossings on it: ground (n0), the input
(n1) and the reference (n2). The controller returns

    code = min(255, round(256 * (n1 - n0) / (n2 - n0)))

so the comparator's offset and delay and the ramp's slope cancel, and then powers the analog
macro down again. The comparator steps the mux itself, through a small step register of kit
standard cells in the macro, so a level just above the previous one is still stamped.

The reference biases a diode-connected npn13G2 from a current reference whose MOS resistor
works in deep triode. A source-follower divider takes a third of VBE, and two stacked
subthreshold gate-to-gate PTAT pairs cancel its slope near 0.37 V. It has no resistor and no
trim. The devices are sg13_lv MOS, npn13G2 and cap_cmim only. The reference is drawn in
KLayout from the kit's PCells, and every bench simulates its extraction.

## 1. Block diagram

The analog macro `sopra_adc` holds four leaf cells and the step register `sopra_step`, and
kit standard cells on `vddd` carry the controller's signals to them.

```
              en                          en_ramp, ramp_reset
   +----------+---------------+       +------------------------+
   |                          |       |                        |
   |  sopra_ref               |       v                        |
   |  +--------+  +-------+   |  ibias_ramp  +------------+     |
   |  | iref   |->| kick  |   |------------->| sopra_ramp |     |
   |  +--------+  +-------+   |              +-----+------+     |
   |  | npn13G2 -> divider  | |                    | vramp      |
   |  |   VBE/3 -> PTAT x 2 | |  ibias_comp  +-----v------+     |
   |  +---------------------+ |------------->| sopra_comp |-----+--> comp
   +-----------+--------------+              +-----^------+     |
               | vref                              | vmux       |
               |        vin   ground               |            |
               v         |      |            +-----+------+     |
               +---------+------+----------->| sopra_mux  |     |
                                             +-----^------+     |
                          sel_ground, sel_input,   |            |
                          sel_reference      +-----+------+     |
                                             | sopra_step |<----+ comp
                                             +--^-----+---+     |
                                      listen,   |     | step0,  |
                                      ramp_reset|     | step1   |
                                            +---+-----v---------+--+
                      clk, rst_n, start --->| sopra_ctrl (rtl)     |---> code, valid,
                                            +----------------------+     busy, overflow
```

The cells and their sources are listed in the following table.

| Cell | Source | Contents |
|---|---|---|
| `sopra_ref` | `analog/sopra_ref.sp` | current reference (`sopra_iref`), start-up kick (`sopra_kick`), npn13G2, VBE/3 divider (`sopra_divider`), two PTAT followers (`sopra_ptat`), bias outputs |
| `sopra_ramp` | `analog/sopra_ramp.sp` | cascoded PMOS mirror into 4.8 pF of cap_cmim, reset switch |
| `sopra_comp` | `analog/sopra_comp.sp` | two-stage comparator, PMOS pair with built-in offset, delayed output clamp |
| `sopra_mux` | `analog/sopra_mux.sp` | three transmission gates: ground, input, reference |
| `sopra_step` | `analog/sopra_step.sp` | step register of kit cells clocked by the comparator, select decode with break-before-make |
| `sopra_adc` | `analog/sopra_adc.sp` | the four cells, the step register, kit buffers on every logic signal, wire loads |
| `sopra_ctrl` | `rtl/sopra_ctrl.sv` | OFF, WAKE, RAMP, DIVIDE and DONE sequence, stamps, divider |

The reference is drawn by `layout/sopra_ref.py` (`make layout`) into `build/layout/sopra_ref.gds`,
from the kit's PCells, and is 110 um by 137 um. Each PTAT pair is one common-centroid row of 25
fingers with a dummy at each end, the 1:1 NMOS mirrors are interdigitated, and the divider's two
upper NMOS sit in isolated p-wells. The picture below is made by `make plots` with
`scripts/plot_layout.py`.

![sopra_ref layout](doc/sopra_ref_layout.png)

## 2. Results

The table gives the figures of the runs `signoff run signoff/sopra.toml` and
`signoff run signoff/sopra_ref.toml` made by `.ci/run` on a clean clone on 2026-12-25, which
took 2,039 s of wall time on 8 cores. In every bench of `sopra.toml` the reference is the
extraction of its drawn layout, and the ramp, the comparator, the mux and the step register
are schematics with the kit's wire loads; the controller runs in d_cosim under Icarus. Two
benches read the reference's schematic instead, because they probe its devices by name or
open its inner loops: `ref_loops` and `ref_branches`. The netlist column says which was
simulated. A range spans the three corners (typical; slow_cold: ss, 1.08 V, -40 C; fast_hot:
ff, 1.32 V, 85 C) and the rows' fractions or samples.

| Row | Limit | Result | Corners | Netlist |
|---|---|---|---|---|
| tc_ref | at most 150 ppm/C | 43.5 to 78.6 ppm/C | three | extracted |
| tc_ref_typical (stretch) | at most 60 ppm/C | 43.5 ppm/C | typical | extracted |
| sigma_ref | at most 6 mV | 3.12 mV, 30 samples | typical | extracted |
| ref_startup | at most 25 us | 1.78 to 1.84 us | three | extracted |
| ref_loops | at least 45 deg | 82.7 to 107.8 deg, three loops | three | schematic |
| ground_crossing | at least 125 ns | 3,345 ns, least of 30 samples | typical | extracted reference |
| function_typical | within 1.5 LSB | 0 LSB at 0% and 110% | typical | extracted reference |
| function | one valid code | 1 | three | extracted reference |
| first_code | at most 120 us | 71.1 to 94.7 us | three | extracted reference |
| error_90 | within 1.5 LSB | -0.4 LSB | three | extracted reference |
| error_10 | within 1.5 LSB | +0.4 LSB | typical | extracted reference |
| error_50 | within 1.5 LSB | 0 LSB | typical | extracted reference |
| raw_error_90 (printed) | none | -51.6 to +65.2 LSB | three | extracted reference |
| ramp_counts | 256 to 560 counts | 294.5 to 478 counts | three | extracted reference |
| active_current | at most 6 uA | 5.00 uA | typical | extracted reference |
| off_current | at most 50 nA | 28.0 nA | fast_hot | extracted reference |
| branch_floor (project) | at least 200 nA | 250 to 332 nA | three | schematic |
| branch_floor_mismatch (project) | at least 200 nA | 214 nA, least of 30 samples | slow_cold | schematic |
| ref_restart (project) | at most 25 us | 1.78 to 1.84 us | three | extracted |
| tc_ref_mismatch (project) | at most 150 ppm/C | 27.0 to 77.5 ppm/C, 30 samples | typical | extracted |
| ground_crossing_corners (project) | at least 125 ns | 3,647 to 4,367 ns, nominal | three | extracted reference |
| ground_crossing_mismatch (project) | at least 125 ns | 3,106 ns, least of 30 samples each | slow_cold, fast_hot | extracted reference |
| range_ends (project) | within 1.5 LSB | -0.24 to +0.24 LSB at 4% and 96% | three | extracted reference |
| range_limits (project) | within 1.5 LSB | -0.44 to +0.56 LSB at 0.8% and 99% | three | extracted reference |
| latchup_ties (project) | no violation | 0 | once | drawn GDS |
| wide_metal_spacing (project) | no violation | 0 | once | drawn GDS |
| verilator_conversion, model_agreement, model_inl, controller_bench, controller_reset, flow_slack, flow_violations | as specified | not measured, benches not built yet | | |

On `sopra_ref.toml` the drawn reference has no DRC error, its LVS matches the schematic, and
its temperature coefficient on the extraction is 43.5 to 78.6 ppm/C over the three corners
(at most 150 ppm/C). The planted faults of both configurations are caught: the kick's gate
tied to ground fails `ref_startup`, and the dropped via in a PTAT pair fails LVS.

Rows not met yet, and parts not built yet, are listed with their reasons in `signoff/pending`,
which CI prints. They are the real-number model, the Verilator build, the controller's own
bench, its reset test and flow, their two faults and the datasheet.

The reference's start-up from enable at the typical corner is shown below (vref, the kick
device's gate and the supply current). The plot is generated by `make plots` with
`scripts/plot_startup.py` from the ref_startup bench on the extracted reference, run by
`signoff sim` on 2026-12-25.

![Reference start-up](doc/ref_startup.png)

## 3. Use

`signoff` is a tool that the project needs. It is installed on the build machine and is not
part of this repository. It judges every row of `signoff/sopra.toml` (the whole macro, with the
reference extracted from its layout) and of `signoff/sopra_ref.toml` (the drawn reference:
DRC, LVS and its temperature coefficient), and ends each with one verdict line. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

One conversion at half the reference, at the typical corner, is run by the following command.

    make conversion

The test, as CI runs it, is the layout rule script's own tests (`tests/test_layout_rules.py`)
followed by `signoff run` on each configuration in `signoff/`.

    make test

`.ci/run` installs what it uses, builds the controller and the reference's layout from
source, runs `make test` and prints `signoff/pending` and its wall time. It needs ngspice with
d_cosim, Icarus Verilog, KLayout with the klayout module of `python3`, and the IHP SG13G2 kit
under `PDK_ROOT`.

Two longer runs stay outside CI and are recorded in `doc/`. `make crossings` runs the block
benches once at the crossing corners of `sweeps/crossings.toml`, and `make mismatch` runs the
whole conversion with 10 fixed mismatch seeds at 10% and 90% of the reference.

## 4. Operation

The controller runs from the 8 MHz clock. It is listed by state in the following table.

| State | Length | Analog |
|---|---|---|
| OFF | at least 32 clocks after reset or a conversion | everything off, step register cleared |
| WAKE | 200 clocks (25 us) | reference on, ramp and comparator on for the last 16 clocks |
| RAMP | until the reference crossing or 1,400 half periods | ramp released, step register listens to the comparator |
| DIVIDE | 11 clocks | reference, ramp and comparator off |
| DONE | until the next `start` edge | `valid` high, code held |

At release `ramp_reset` falls and `listen` rises on the same clock edge. Each rising edge of
the comparator then clocks the step register in the macro, a two-flop Johnson counter whose
state steps from ground (00) to the input (01), the reference (11) and past it (10). Its
decode switches the mux within a few nanoseconds, with break-before-make from a kit delay
cell, so a level is missed only if it lies within the ramp's travel during the comparator's
delay (about 130 ns, under 1 LSB at every corner).

The controller synchronises the step state and the comparator on both clock edges and stamps
each step in half periods. The fixed latency of the register and the synchronisers is the
same for the three stamps and cancels in the code. If the comparator has stayed high for 16
clocks with the step state unchanged, the new level had already been passed when the mux
reached it. The controller then copies the previous stamp and steps the register itself by
dropping `listen` for one clock, so an input at ground reads 0 and an input above the
reference reads 255. A step state that moves by two positions in one sample gives both stamps
the same value. A ramp that reaches 1,400 half periods without the reference crossing, a span
n2 - n0 under 512 half periods, or a step state that moves backwards ends with code 255 and
`overflow`.

## 5. Documents

- `doc/design_review.rst`: the faults found in the plan, with their fixes and the runs that
  cover them.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the block benches at the crossing corners, from `make crossings`.
- `doc/mismatch.rst`: the whole conversion with 10 fixed mismatch seeds, from `make mismatch`.
