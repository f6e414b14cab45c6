* ---------------------------------------------------------------------------
* sopra_step.sp  -  comparator-clocked mux step register
* ---------------------------------------------------------------------------
.subckt sopra_step vddd vss comp listen ramp_reset sel_ground sel_input sel_reference q0 q1

* step clock and reset
* listen low for one clock while comp is high gives the controller's forced step.
Xclock   step_clock comp listen vddd vss sg13g2_and2_1     $ smallest AND: two flop clocks
Xreset   reset_b    ramp_reset  vddd vss sg13g2_inv_1      $ flop reset is active low

* Johnson counter, 00 01 11 10
Xflop0   q0 q0_b step_clock q1_b reset_b vddd vss sg13g2_dfrbp_1  $ q0 <= not q1
Xflop1   q1 q1_b step_clock q0   reset_b vddd vss sg13g2_dfrbp_1  $ q1 <= q0

* decode
* One bit changes per step, so no decode glitches.
Xdecgnd  decode_ground    q0 q1   vddd vss sg13g2_nor2_1   $ not q1 and not q0
Xdecin   decode_input     q0 q1_b vddd vss sg13g2_and2_1   $ not q1 and q0
Xdecref  decode_reference q0 q1   vddd vss sg13g2_and2_1   $ q1 and q0

* break-before-make
* Each select falls with its decode and rises only after the delay cell.
Xdlygnd  delay_ground     decode_ground    vddd vss sg13g2_dlygate4sd1_1  $ shortest kit delay cell
Xdlyin   delay_input      decode_input     vddd vss sg13g2_dlygate4sd1_1  $ shortest kit delay cell
Xdlyref  delay_reference  decode_reference vddd vss sg13g2_dlygate4sd1_1  $ shortest kit delay cell
Xselgnd  sel_ground       decode_ground    delay_ground    vddd vss sg13g2_and2_1  $ drives one mux gate pair
Xselin   sel_input        decode_input     delay_input     vddd vss sg13g2_and2_1  $ drives one mux gate pair
Xselref  sel_reference    decode_reference delay_reference vddd vss sg13g2_and2_1  $ drives one mux gate pair

* wire loads
XCwclk   step_clock       vss cparasitic c=2f
XCwrstb  reset_b          vss cparasitic c=2f
XCwq0    q0               vss cparasitic c=2f
XCwq0b   q0_b             vss cparasitic c=1f
XCwq1    q1               vss cparasitic c=2f
XCwq1b   q1_b             vss cparasitic c=1f
XCwdg    decode_ground    vss cparasitic c=1f
XCwdi    decode_input     vss cparasitic c=1f
XCwdr    decode_reference vss cparasitic c=1f
XCwyg    delay_ground     vss cparasitic c=1f
XCwyi    delay_input      vss cparasitic c=1f
XCwyr    delay_reference  vss cparasitic c=1f
.ends sopra_step
