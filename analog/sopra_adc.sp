* ---------------------------------------------------------------------------
* sopra_adc.sp  -  SOPRA analog macro with its logic buffers
* ---------------------------------------------------------------------------
.include sopra_step.sp

.subckt sopra_adc vdda vddd vss vin en_in en_ramp_in ramp_reset_in listen_in comp_out
+ step0_out step1_out vref

* controller signals in
Xbufen    en_logic      en_in            vddd vss sg13g2_buf_1  $ smallest buffer: one shifter input
Xbufenr   en_ramp_logic en_ramp_in       vddd vss sg13g2_buf_1  $ smallest buffer: one shifter input
Xbufrst   ramp_reset    ramp_reset_in    vddd vss sg13g2_buf_1  $ reset switch and step register reset
Xbuflst   listen        listen_in        vddd vss sg13g2_buf_1  $ one AND input of the step clock

* enables on vdda
* Both enables reach PMOS gates on vdda, which a logic level under vdda
* would leave half on.
Xshiften  vdda vddd vss en_logic      en      sopra_shift  $ nine gates in the reference
Xshiftenr vdda vddd vss en_ramp_logic en_ramp sopra_shift  $ ramp and comparator enables

* analog cells
Xref   vdda vss en vref ibias_ramp ibias_comp                                sopra_ref
Xramp  vdda vss en_ramp ramp_reset ibias_ramp vramp                          sopra_ramp
Xmux   vdda vss sel_ground sel_input sel_reference vss vin vref vmux         sopra_mux
Xcomp  vdda vss en_ramp ibias_comp vramp vmux comp                           sopra_comp

* step register beside the mux, clocked by the comparator
Xbufstp   comp_step     comp             vddd vss sg13g2_buf_1  $ own buffer: step clock without the output wire
Xstep  vddd vss comp_step listen ramp_reset sel_ground sel_input sel_reference q0 q1 sopra_step  $ steps within ns of a crossing

* comparator and step state out
Xbufcmp   comp_out      comp             vddd vss sg13g2_buf_1  $ drives the controller's input only
Xbufq0    step0_out     q0               vddd vss sg13g2_buf_1  $ drives the controller's input only
Xbufq1    step1_out     q1               vddd vss sg13g2_buf_1  $ drives the controller's input only

* wire loads
XCwenl    en_logic      vss cparasitic c=1f   $ buffer to its shifter, beside it
XCwenrl   en_ramp_logic vss cparasitic c=1f   $ buffer to its shifter, beside it
XCwen     en            vss cparasitic c=5f   $ shifter to the reference, about 50 um
XCwenr    en_ramp       vss cparasitic c=8f   $ two branches, ramp and comparator
XCwrst    ramp_reset    vss cparasitic c=8f   $ two branches, ramp and step register
XCwlst    listen        vss cparasitic c=3f   $ buffer to the step register
XCwsg     sel_ground    vss cparasitic c=3f   $ step register to the mux, beside it
XCwsi     sel_input     vss cparasitic c=3f   $ step register to the mux, beside it
XCwsr     sel_reference vss cparasitic c=3f   $ step register to the mux, beside it
XCwbr     ibias_ramp    vss cparasitic c=10f  $ bias line across the macro
XCwbc     ibias_comp    vss cparasitic c=10f  $ bias line across the macro
XCwramp   vramp         vss cparasitic c=5f   $ ramp capacitor to the comparator
XCwmux    vmux          vss cparasitic c=5f   $ mux to the comparator
XCwcmp    comp          vss cparasitic c=4f   $ comparator to its two buffers, short
XCwstp    comp_step     vss cparasitic c=2f   $ buffer to the step clock gate
XCwq0     q0            vss cparasitic c=3f   $ step register to its output buffer
XCwq1     q1            vss cparasitic c=3f   $ step register to its output buffer
.ends sopra_adc
