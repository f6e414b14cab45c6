SOPRA one conversion, Verilator controller under d_cosim
* ---------------------------------------------------------------------------
* conversion_verilator.sp  -  one transistor conversion, Verilator controller
* ---------------------------------------------------------------------------
.param fraction = 0.5

* controller built by Verilator, in the bit order of rtl/sopra_ctrl_vector.sv
.model controller d_cosim simulation="$ROOT/build/verilator/sopra_ctrl_vector.so" delay=100p

.include benches/conversion_circuit.inc
.end
