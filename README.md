# SOPRA

SOPRA is a duty-cycled 8-bit single-slope ADC for IHP SG13G2 sensor nodes, with its own
resistorless sub-bandgap reference. It wakes from power-down on `start`, lets the reference
settle for 25 us, releases one ramp and stamps three crossings on it: ground (n0), the input
(n1) and the reference (n2). The controller returns

    code = min(255, round(256 * (n1 - n0) / (n2 - n0)))

so the ramp's slope and the comparator's offset and delay cancel, except for the change of the
offset with the input's level, and then powers the analog macro down again. The comparator steps
the mux itself, through a small step register of kit standard cells in the macro, so a level
just above the previous one is still stamped.

The reference biases a diode-connected npn13G2 from a current reference whose MOS resistor
works in deep triode. A source-follower divider takes a third of VBE, and two stacked
subthreshold gate-to-gate PTAT pairs cancel its slope near 0.38 V (extracted, SOPRA datasheet,
section 6). It has no resistor and no trim. The current reference's pair is 1:8 with a cascode
on its large side, and the divider's top follower is twice as long as the lower two, so vref
moves by under 6 mV/V with the supply. The devices are sg13_lv MOS, npn13G2 and cap_cmim
only. The reference, the comparator and the ramp are drawn in KLayout from the kit's PCells,
and every bench of the macro simulates their extractions.

## 1. Block diagram

The analog macro `sopra_adc` holds four leaf cells and the step register `sopra_step`, and
kit standard cells on `vddd` carry the controller's signals to them. The two enables, `en` and
`en_ramp`, pass a level shifter (`sopra_shift`) to `vdda`, so the logic supply may sit anywhere
in its range apart from `vdda`.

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
| `sopra_ref` | `analog/sopra_ref.sp` | current reference with a cascoded 1:8 pair (`sopra_iref`), start-up kick (`sopra_kick`), npn13G2, VBE/3 divider (`sopra_divider`), two PTAT followers (`sopra_ptat`), bias outputs |
| `sopra_ramp` | `analog/sopra_ramp.sp` | cascoded PMOS mirror into 4.8 pF of cap_cmim, reset switch |
| `sopra_comp` | `analog/sopra_comp.sp` | two-stage comparator, PMOS pair with built-in offset, delayed output clamp |
| `sopra_mux` | `analog/sopra_mux.sp` | three transmission gates: ground, input, reference |
| `sopra_step` | `analog/sopra_step.sp` | step register of kit cells clocked by the comparator, select decode with break-before-make |
| `sopra_shift` | `analog/sopra_shift.sp` | enable level shifter from `vddd` to `vdda`, held off while `vddd` is missing |
| `sopra_adc` | `analog/sopra_adc.sp` | the four cells, the step register, kit buffers on every logic signal, two enable shifters, wire loads |
| `sopra_ctrl` | `rtl/sopra_ctrl.sv` | OFF, WAKE, RAMP, DIVIDE and DONE sequence, stamps, divider |
| `sopra_ctrl_vector` | `rtl/sopra_ctrl_vector.sv` | the controller on vector ports for its Verilator build under d_cosim |
| `sopra_adc_model` | `model/sopra_adc_model.sv` | real-number model of `sopra_adc`, parameters from the model bench |

The model bench (`benches/model.py`) simulates the four leaf cells at each corner
(`benches/model/`), writes the model's parameter file, takes the span from the model's own ramp
equation, runs the model with the controller in Icarus over 4,096 inputs, and at the typical
corner compares its stamps and codes with three transistor conversions. The comparator and step
runs hold the ramp in reset and drive the comparator from a probe ramp, so the model runs
whatever the ramp does. The controller's self-checking bench and reset test are in `tests/controller/`,
and `flow/run.sh` takes the controller through the kit's stock OpenROAD flow
(`make flow`).

The reference, the comparator and the ramp are drawn by `layout/sopra_ref.py`,
`layout/sopra_comp.py` and `layout/sopra_ramp.py` (`make layout`) into `build/layout/`, from
the kit's PCells, with the drawing helpers that the three share (`layout/drawing.py`). Each
script is its cell's floorplan: it reads every device's sizes from the schematic and stops
where a drawn finger would differ, places the rows from a table, and routes them by a table of
tracks for each channel. Every matched group is common-centroid with dummies.

The reference is 178.2 um by 222.1 um. Its enable and kick gates sit at the bottom in their own
well and ptap ring, and its PTAT pairs at the top. The analog nets rise on the left and the
enable and kick nets and the divider's switched supply on the right, and vss shields run beside
vref, the PTAT gates, pgate and between the two bias outputs. The comparator is 49.8 um by
83.3 um, with its second stage over the load so that its high-impedance nodes stay short, and
its inputs between vss tracks. The ramp is 176.3 um by 67.7 um: its 17:2 mirror is a
point-symmetric array of three rows beside the 4.8 pF capacitor, and the reset switch sits at
the capacitor's top plate. The datasheet's sections 9 to 11 give the floorplans and the
matching. The pictures below are made by `make plots` with `scripts/plot_layout.py`.

![sopra_ref layout](doc/sopra_ref_layout.png)

![sopra_comp layout](doc/sopra_comp_layout.png) ![sopra_ramp layout](doc/sopra_ramp_layout.png)

## 2. Results

The table gives every row of `signoff/sopra.toml`, `signoff/sopra_ref.toml`,
`signoff/sopra_comp.toml` and `signoff/sopra_ramp.toml` with the bench and configuration that
made it, from the run of `.ci/run` on a clean clone of commit d30b435 on 2026-12-27 with an
empty HOME, which took 2,374 s of wall time (39.6 minutes, over the aim of 30) and 265 CPU
minutes on 8 cores, over the project's bar of 180. The machine of that run was slower than
those of the earlier records: it ran the typical conversion at half the reference of commit
9182932 in 219 to 270 s of ngspice analysis time, where `make sweep` at commit 964090b recorded
131 to 152 s for the typical conversions of the same cells. In every bench of `sopra.toml` the reference, the comparator and the ramp
are the extractions of their drawn layouts, and the mux, the two enable shifters and the step
register are schematics with estimated wire loads; the controller runs in d_cosim under Icarus, or under Verilator in
`conversion_verilator`. `ref_loops` opens each of the reference's loops in a copy of its
extraction, and `ref_branches` reads the reference's schematic, because it probes its devices
by name. The model's figures come from the real-number model with parameters from block runs
at the same corner. A range spans the three corners (typical; slow_cold: ss, 1.08 V, -40 C;
fast_hot: ff, 1.32 V, 85 C), with vddd equal to vdda except in the rows named split, and the
rows' fractions or samples. The table is written by `make
datasheet` (`scripts/datasheet.py`) from the runs' values.csv.

<!-- results table, generated by scripts/datasheet.py -->
| Row | Limit | Result | Unit | Corners | Status | Netlist | Run |
|---|---|---|---|---|---|---|---|
| tc_ref | at most 150 | 30.16 to 54.32 | ppm/C | typical, slow_cold, fast_hot | met | extracted | signoff/sopra.toml, bench ref_tempco |
| tc_ref_typical | at most 60 | 30.16 | ppm/C | typical | met, stretch | extracted | signoff/sopra.toml, bench ref_tempco |
| tc_ref_mismatch | at most 150 | 21.6 to 42.88 (30 values) | ppm/C | typical | met | extracted | signoff/sopra.toml, bench ref_tempco |
| sigma_ref | at most 6 | 2.153 | mV | typical | met | extracted | signoff/sopra.toml, bench ref_startup |
| ref_startup | at most 25 | 4.039 to 5.611 | us | typical, slow_cold, fast_hot | met | extracted | signoff/sopra.toml, bench ref_startup |
| ref_restart | at most 25 | 4.04 to 5.618 | us | typical, slow_cold, fast_hot | met | extracted | signoff/sopra.toml, bench ref_startup |
| ref_loops | at least 45 | 74.36 to 96.37 (12 values) | deg | typical, slow_cold, fast_hot | met | extracted, loops opened | signoff/sopra.toml, bench ref_loops |
| branch_floor | at least 200 | 255 to 302.9 | nA | typical, slow_cold, fast_hot | met | schematic | signoff/sopra.toml, bench ref_branches |
| branch_floor_mismatch | at least 200 | 234.6 to 276.4 (30 values) | nA | fast_hot | met | schematic | signoff/sopra.toml, bench ref_branches |
| branch_floor_3sigma | at least 200 | 222.6 to 285.7 | nA | fast_hot | met | schematic | signoff/sopra.toml, bench ref_branches |
| branch_floor_sigma | printed | 10.5 | nA | fast_hot | printed | schematic | signoff/sopra.toml, bench ref_branches |
| line_regulation | at most 7 | 4.033 to 4.483 | mV/V | typical, slow_cold, fast_hot | met | extracted | signoff/sopra.toml, bench ref_supply |
| psrr_1khz | printed | 45.31 to 58.3 | dB | typical, slow_cold, fast_hot | printed | extracted | signoff/sopra.toml, bench ref_supply |
| psrr_100khz | printed | 29.53 to 32.3 | dB | typical, slow_cold, fast_hot | printed | extracted | signoff/sopra.toml, bench ref_supply |
| reference_noise | printed | 114.8 to 150.6 | uV | typical, slow_cold, fast_hot | printed | extracted | signoff/sopra.toml, bench ref_supply |
| tc_ref_extracted | at most 150 | 30.16 to 54.32 | ppm/C | typical, slow_cold, fast_hot | met | extracted | signoff/sopra_ref.toml, bench ref_tempco |
| function_typical | -1.5 to 1.5 | 0 | LSB | typical | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| function | at least 1 | 1 |  | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| first_code | at most 120 | 81.46 to 85.21 | us | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| error_10 | -1.5 to 1.5 | -0.6 | LSB | typical | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| error_50 | -1.5 to 1.5 | 0 | LSB | typical | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| error_90 | -1.5 to 1.5 | -0.4 to 0.6 | LSB | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| raw_error_90 | printed | -12.11 to 6.086 | LSB | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| range_ends | -1.5 to 1.5 | -0.24 to 0.24 (6 values) | LSB | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| range_limits | -1.5 to 1.5 | -0.44 to 0.56 (6 values) | LSB | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| ramp_counts | 256 to 560 | 373 to 393 | counts | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| span_mismatch | 256 to 560 | 342.6 to 422.6 (60 values) | counts | slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench ground_crossing |
| span_sigma | at most 0.045 | 0.04408 |  | typical | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench ground_crossing |
| ground_crossing | at least 125 | 4,099 to 5,744 (30 values) | ns | typical | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench ground_crossing |
| ground_crossing_corners | at least 125 | 4,043 to 5,234 | ns | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench ground_crossing |
| ground_crossing_mismatch | at least 125 | 3,466 to 6,233 (60 values) | ns | slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench ground_crossing |
| comparator_offset | printed | 32.59 to 38.14 | mV | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_delay |
| comparator_delay | printed | 97.04 to 129.3 | ns | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_delay |
| comparator_delay_change | printed | 19.65 to 24.84 | ns | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_delay |
| comp_o1_fall | printed | 54.12 to 128.1 | ns | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comp_o1_low | printed | 0.007689 to 0.05898 | V | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comp_rise | printed | 10.19 to 19.29 | ns | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comp_o1_rise | printed | 10.49 to 14.1 | ns | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comp_fall | printed | 3.89 to 6.03 | ns | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comp_step_fall | printed | 23.14 to 25.49 | ns | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comp_edge_charge | printed | 0.1648 to 0.753 | pC | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comp_edge_peak | printed | 218.1 to 721.4 | uA | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_edge |
| comparator_noise | printed | 101.2 to 149.6 | uV | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_noise |
| code_noise_90 | printed | 0.1083 to 0.1642 | LSB | typical, slow_cold, fast_hot | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench comp_noise |
| verilator_conversion | -1.5 to 1.5 | 0 | LSB | typical | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion_verilator |
| split_function | at least 1 | 1 |  | fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| split_error_90 | -1.5 to 1.5 | -0.4 | LSB | fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| split_reverse_function | at least 1 | 1 |  | slow_cold | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| split_reverse_error_90 | -1.5 to 1.5 | -0.4 | LSB | slow_cold | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| active_current | at most 6 | 5.3 | uA | typical | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| off_current | at most 50 | 15.54 | nA | fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench power_down |
| split_off_current | at most 50 | 37.11 | nA | fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench power_down |
| order_current | at most 50 | 0.1785 to 18.2 | nA | typical, slow_cold, fast_hot | met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench power_order |
| sleep_current | at most 50 | 180.6 | nA | fast_hot | not met | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench power_down |
| conversion_energy | printed | 0.5086 | nJ | typical | printed | extracted reference, comparator and ramp; schematic mux, enable shifters and step register | signoff/sopra.toml, bench conversion |
| model_agreement | at most 1 | 0 | LSB | typical | met | model, parameters from the extracted reference, comparator and ramp and the schematic mux | signoff/sopra.toml, bench model |
| stamp_n0 | at most 2 | 0 | half periods | typical | met | model, parameters from the extracted reference, comparator and ramp and the schematic mux | signoff/sopra.toml, bench model |
| stamp_n1 | at most 2 | 1 | half periods | typical | met | model, parameters from the extracted reference, comparator and ramp and the schematic mux | signoff/sopra.toml, bench model |
| stamp_n2 | at most 2 | 0 | half periods | typical | met | model, parameters from the extracted reference, comparator and ramp and the schematic mux | signoff/sopra.toml, bench model |
| model_span | 256 to 560 | 372.6 to 393.6 | counts | typical, slow_cold, fast_hot | met | model, parameters from the extracted reference, comparator and ramp and the schematic mux | signoff/sopra.toml, bench model |
| model_inl | at most 0.5 | 0.2812 | LSB | typical | met, stretch | model, parameters from the extracted reference, comparator and ramp and the schematic mux | signoff/sopra.toml, bench model |
| controller_bench | at most 0 | 0 |  | once | met | logic, model | signoff/sopra.toml, bench controller |
| controller_reset | at most 0 | 0 |  | once | met | logic, model | signoff/sopra.toml, bench controller |
| flow_slack | at least 0 | 0.1153 | ns | once | met | routed layout | signoff/sopra.toml, bench controller_flow |
| flow_violations | at most 0 | 0 |  | once | met | routed layout | signoff/sopra.toml, bench controller_flow |
| latchup_ties | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules |
| wide_metal_spacing | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules |
| floating_wells | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules |
| enable_coupling | at most 0.5 | 0.084 | fF | once | met | extracted layout | signoff/sopra.toml, bench layout_coupling |
| bias_coupling | at most 0.5 | 0.222 | fF | once | met | extracted layout | signoff/sopra.toml, bench layout_coupling |
| comparator_built_in_offset | 15 to 50 | 31.21 to 39.39 | mV | typical, slow_cold, fast_hot | met | extracted | signoff/sopra_comp.toml, bench comp_offset |
| comp_latchup_ties | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules_comp |
| comp_wide_metal_spacing | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules_comp |
| comp_floating_wells | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules_comp |
| ramp_slope_extracted | 5.15 to 11.25 | 6.874 to 8.293 | mV/us | typical, slow_cold, fast_hot | met | extracted | signoff/sopra_ramp.toml, bench ramp_slope |
| ramp_latchup_ties | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules_ramp |
| ramp_wide_metal_spacing | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules_ramp |
| ramp_floating_wells | at most 0 | 0 |  | once | met | drawn layout | signoff/sopra.toml, bench layout_rules_ramp |
<!-- end of the results table -->

On `sopra_ref.toml`, `sopra_comp.toml` and `sopra_ramp.toml` each drawn cell has no DRC
error and its LVS matches its schematic. The planted faults are caught: the kick's gate tied to
ground fails `ref_startup`, the ramp's cascode gate on the mirror's midpoint, in the schematic
and so in the drawn ramp, fails `model_span`, the correction that drops n0 fails
`controller_bench`, and a trunk loop that starts one level late, and so leaves out a via on
every trunk, fails the reference's LVS.

In that run every row is met but sleep_current, which reads 179.0 nA at fast_hot against the
project's 50 nA and stands in `signoff/pending`, which CI prints, with its best figure after
three recorded attempts (SOPRA design failures, section 4.17). `sopra.toml` therefore ends
SIGNOFF OPEN, and `sopra_ref.toml`, `sopra_comp.toml` and `sopra_ramp.toml` SIGNOFF PASS. The
3sigma row prints the mean less and plus three sigma. The datasheet, `doc/datasheet.rst`, gives
the same figures with minimum, typical and maximum, the conversion's timing and the main
curves.

## 3. Use

`signoff` is a tool that the project needs. It is installed on the build machine and is not
part of this repository. It judges every row of `signoff/sopra.toml` (the whole macro, with the
reference, the comparator and the ramp extracted from their layouts) and of the three drawn
cells' configurations, `signoff/sopra_ref.toml`, `signoff/sopra_comp.toml` and
`signoff/sopra_ramp.toml` (DRC, LVS and one row on the cell alone: the reference's temperature
coefficient, the comparator's built-in offset and the ramp's slope), and ends each with one
verdict line. Only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending`.

One conversion at half the reference, at the typical corner, is run by the following command.

    make conversion

The test, as CI runs it, builds the controller for Icarus and for Verilator and the three
drawn cells, runs the own scripts' tests (`tests/test_layout_rules.py`,
`tests/test_model.py`, `tests/test_flow_figures.py`, `tests/test_controller_runner.py`,
`tests/test_sweep_table.py`, `tests/test_ref_loops.py`) and
then `signoff run` on each
configuration in `signoff/`.

    make test

`.ci/run` installs what it uses, builds everything from source, runs `make test` and prints
`signoff/pending`, its wall time and the CPU time of everything it ran. The CPU time must stay
under 180 minutes, so that CI also finishes within 120 minutes on a machine of 2 cores. It needs ngspice with d_cosim and its vlnggen script,
Icarus Verilog, Verilator with g++, Yosys and OpenROAD with the stock OpenROAD-flow-scripts
under `FLOW_HOME`, KLayout with the klayout module of `python3`, and the IHP SG13G2 kit under
`PDK_ROOT`.

Three longer runs stay outside CI and are recorded in `doc/`. `make crossings` runs the block
benches once at the crossing corners of `sweeps/crossings.toml`, `make mismatch` runs the
whole conversion with 10 fixed mismatch seeds at 10% and 90% of the reference, and `make sweep`
runs the whole conversion at 12 fractions from 0.02 to 1.05 of the reference, none of them CI's,
at the three corners, four at a time.

## 4. Operation

The controller's states, the step register and the special cases at the range ends are
described in the datasheet, section 5 (Conversion timing).

## 5. Documents

- `doc/datasheet.rst`: the datasheet, with its generated tables and curves.
- `doc/design_review.rst`: the faults found in the plan, with their fixes and the runs that
  cover them.
- `doc/failures.rst`: each design failure met, with its cause and fix.
- `doc/crossings.rst`: the block benches at the crossing corners, from `make crossings`.
- `doc/mismatch.rst`: the whole conversion with 10 fixed mismatch seeds, from `make mismatch`.
- `doc/sweep.rst`: the whole conversion at 12 fractions and three corners, from `make sweep`.
