// ---------------------------------------------------------------------------
// sopra_ctrl_vector.sv  -  sopra_ctrl on vector ports for d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// The model header of a Verilator build groups the ports by width, so
// separate ports reach d_cosim out of order. The 48 output bits are two
// 24-bit halves, since ngspice's shim tests each bit with a 32-bit shift
// and misreads bits 31 and up of a wider port. Both halves share one
// width, so they keep their declared order.

// Bit order, each vector's top bit first in d_cosim
//
//   inputs  bit    outputs_upper  bits    outputs_lower  bits
//   clk     5      en             23      count0         23:22
//   rst_n   4      en_ramp        22        (bits 1:0)
//   start   3      ramp_reset     21      count1         21:11
//   comp    2      listen         20      count2         10:0
//   step0   1      code           19:12
//   step1   0      valid          11
//                  busy           10
//                  overflow       9
//                  count0         8:0
//                    (bits 10:2)

module sopra_ctrl_vector (
    input  logic [5:0]  inputs,
    output logic [23:0] outputs_upper,
    output logic [23:0] outputs_lower
);

    // count0 across the halves
    logic [10:0] count0;
    assign outputs_upper[8:0]   = count0[10:2];
    assign outputs_lower[23:22] = count0[1:0];

    sopra_ctrl controller (
        .clk        (inputs[5]),
        .rst_n      (inputs[4]),
        .start      (inputs[3]),
        .comp       (inputs[2]),
        .step0      (inputs[1]),
        .step1      (inputs[0]),
        .en         (outputs_upper[23]),
        .en_ramp    (outputs_upper[22]),
        .ramp_reset (outputs_upper[21]),
        .listen     (outputs_upper[20]),
        .code       (outputs_upper[19:12]),
        .valid      (outputs_upper[11]),
        .busy       (outputs_upper[10]),
        .overflow   (outputs_upper[9]),
        .count0     (count0),
        .count1     (outputs_lower[21:11]),
        .count2     (outputs_lower[10:0])
    );

endmodule
