SOPRA one conversion, controller under d_cosim
* ---------------------------------------------------------------------------
* conversion.sp  -  one transistor conversion with the Icarus controller
* ---------------------------------------------------------------------------
.param fraction = 0.5

* controller under Icarus
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sopra_ctrl.vvp"] delay=100p

.include benches/conversion_circuit.inc
.end
