* ---------------------------------------------------------------------------
* sopra_adc.sp  -  SOPRA analog macro with its logic buffers
* ---------------------------------------------------------------------------
.subckt sopra_adc vdda vddd vss vin en_in en_ramp_in ramp_reset_in sel_ground_in
+ sel_input_in sel_reference_in comp_out vref

* controller signals in
Xbufen    en            en_in            vddd vss sg13g2_buf_1  $ one analog gate load
Xbufenr   en_ramp       en_ramp_in       vddd vss sg13g2_buf_1  $ ramp and comparator enables
Xbufrst   ramp_reset    ramp_reset_in    vddd vss sg13g2_buf_1  $ one reset switch gate
Xbufsg    sel_ground    sel_ground_in    vddd vss sg13g2_buf_1  $ one transmission gate
Xbufsi    sel_input     sel_input_in     vddd vss sg13g2_buf_1  $ one transmission gate
Xbufsr    sel_reference sel_reference_in vddd vss sg13g2_buf_1  $ one transmission gate

* analog cells
Xref   vdda vss en vref ibias_ramp ibias_comp                                sopra_ref
Xramp  vdda vss en_ramp ramp_reset ibias_ramp vramp                          sopra_ramp
Xmux   vdda vss sel_ground sel_input sel_reference vss vin vref vmux         sopra_mux
Xcomp  vdda vss en_ramp ibias_comp vramp vmux comp                           sopra_comp

* comparator out
Xbufcmp   comp_out      comp             vddd vss sg13g2_buf_1  $ drives the controller's input only

* wire loads
XCwen     en            vss cparasitic c=5f   $ buffer to the reference, about 50 um
XCwenr    en_ramp       vss cparasitic c=8f   $ two branches, ramp and comparator
XCwrst    ramp_reset    vss cparasitic c=5f   $ buffer to the reset switch
XCwsg     sel_ground    vss cparasitic c=5f   $ buffer to the mux
XCwsi     sel_input     vss cparasitic c=5f   $ buffer to the mux
XCwsr     sel_reference vss cparasitic c=5f   $ buffer to the mux
XCwbr     ibias_ramp    vss cparasitic c=10f  $ bias line across the macro
XCwbc     ibias_comp    vss cparasitic c=10f  $ bias line across the macro
XCwramp   vramp         vss cparasitic c=5f   $ ramp capacitor to the comparator
XCwmux    vmux          vss cparasitic c=5f   $ mux to the comparator
XCwcmp    comp          vss cparasitic c=3f   $ comparator to its buffer, short
.ends sopra_adc
