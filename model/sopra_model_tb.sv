// ---------------------------------------------------------------------------
// sopra_model_tb.sv  -  model and controller, one conversion a fraction
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sopra_model_tb;

    localparam real CLOCK_NS = 125.0;
    localparam real SUPPLY_V = 1.2;

    `include "sopra_harness.svh"

    // The model's own ground and reference crossings after release:
    // "crossings ground_ns reference_ns", -1 for never. Then one conversion
    // for each line of +fractions=FILE: "result fraction code overflow n0 n1 n2"
    initial begin
        string file_name;
        int    file, status;
        real   value;

        fraction = 0.0;
        rst_n    = 1'b0;
        start    = 1'b0;
        if (!$value$plusargs("fractions=%s", file_name))
            $fatal(1, "sopra_model_tb: no +fractions=FILE");
        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "sopra_model_tb: cannot open %s", file_name);

        #(3.0 * CLOCK_NS) rst_n = 1'b1;
        $display("crossings %.3f %.3f", macro.crossing_ns(0.0), macro.crossing_ns(macro.vref_v));
        while (!$feof(file)) begin
            status = $fscanf(file, "%f\n", value);
            if (status != 1) begin
                if ($feof(file))
                    break;
                $fatal(1, "sopra_model_tb: %s has a line that is not a number", file_name);
            end
            fraction = value;
            @(negedge clk) start = 1'b1;
            @(posedge valid);
            @(negedge clk) start = 1'b0;
            $display("result %.6f %0d %0d %0d %0d %0d", fraction, code, overflow,
                     count0, count1, count2);
        end
        $fclose(file);
        $finish;
    end

    // a hung conversion ends the run
    initial begin
        #(1.0e9);
        $fatal(1, "sopra_model_tb: no result after 1 s of simulated time");
    end

endmodule
