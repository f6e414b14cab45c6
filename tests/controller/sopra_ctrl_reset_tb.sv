// ---------------------------------------------------------------------------
// sopra_ctrl_reset_tb.sv  -  unknown controller outputs after reset, Icarus
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Icarus starts every variable at X, so the reset at power-up shows any
// output that reset leaves unknown.
module sopra_ctrl_reset_tb;

    localparam real CLOCK_NS = 125.0;
    localparam real SUPPLY_V = 1.2;
    localparam real FRACTION = 0.5;

    // Limits by count
    localparam int START_CLOCKS      = 64;
    localparam int CONVERSION_CLOCKS = 2000;
    localparam int PHASES            = 6;
    localparam int REPORTED          = 20;

    `include "sopra_harness.svh"

    // -----------------------------------------------------------------------
    // Unknown outputs at every clock edge while checking
    // -----------------------------------------------------------------------
    bit    checking;
    int    unknown_outputs, samples;
    string moment;

    task automatic sample(input string name, input bit unknown);
        samples++;
        if (unknown) begin
            unknown_outputs++;
            if (unknown_outputs <= REPORTED)
                $display("UNKNOWN %s at %0t ps, %s", name, $time, moment);
        end
    endtask

    always @(posedge clk or negedge clk) begin
        if (checking) begin
            sample("en",         $isunknown(en));
            sample("en_ramp",    $isunknown(en_ramp));
            sample("ramp_reset", $isunknown(ramp_reset));
            sample("listen",     $isunknown(listen));
            sample("code",       $isunknown(code));
            sample("valid",      $isunknown(valid));
            sample("busy",       $isunknown(busy));
            sample("overflow",   $isunknown(overflow));
            sample("count0",     $isunknown(count0));
            sample("count1",     $isunknown(count1));
            sample("count2",     $isunknown(count2));
        end
    end

    // -----------------------------------------------------------------------
    // Reset in a state, released at a phase, then a whole conversion
    // -----------------------------------------------------------------------
    // Clocks spent in the state before reset, a different one each phase;
    // RAMP lasts at least the 256 clocks of the least span
    function automatic int clocks_into(input int state, input int phase);
        case (state)
            STATE_OFF:    return 2 + 5 * phase;
            STATE_WAKE:   return 3 + 37 * phase;
            STATE_RAMP:   return 20 + 50 * phase;
            STATE_DIVIDE: return 2 * phase;
            default:      return 2 + 20 * phase;
        endcase
    endfunction

    // Release offsets after a rising edge, both edges included
    function automatic real release_ns(input int phase);
        case (phase)
            0:       return 0.0;
            1:       return 1.0;
            2:       return 31.25;
            3:       return 62.5;
            4:       return 93.75;
            default: return 124.0;
        endcase
    endfunction

    task automatic wait_state(input int state);
        int clocks;
        clocks = 0;
        while (state_seen() != state && clocks < CONVERSION_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        if (state_seen() != state)
            $fatal(1, "sopra_ctrl_reset_tb: %s not reached", state_name(state));
    endtask

    // Into the state of the conversion that a start pulse requests; OFF
    // only follows a reset
    task automatic enter(input int state, input int phase);
        int clocks;
        if (state == STATE_OFF) begin
            @(negedge clk) rst_n = 1'b0;
            @(negedge clk) rst_n = 1'b1;
        end
        pulse_start();
        if (state != STATE_OFF) begin
            clocks = 0;
            while (!busy && clocks < START_CLOCKS) begin
                @(negedge clk);
                clocks++;
            end
        end
        wait_state(state);
        repeat (clocks_into(state, phase)) @(negedge clk);
        if (state_seen() != state)
            $fatal(1, "sopra_ctrl_reset_tb: %s left before reset, phase %0d", state_name(state), phase);
    endtask

    task automatic reset_and_convert(input int state, input int phase);
        int clocks;

        // Asserted off the edges, released at the phase
        moment = $sformatf("after reset in %s, released %.2f ns after a rising edge",
                           state_name(state), release_ns(phase));
        if (state != POWER_UP) begin
            @(posedge clk);
            #(CLOCK_NS * (0.3 + 0.1 * phase)) rst_n = 1'b0;
        end
        repeat (3) @(posedge clk);
        if (release_ns(phase) > 0.0)
            #(release_ns(phase));
        rst_n = 1'b1;

        // From one clock after release through the next conversion
        #(CLOCK_NS) checking = 1'b1;
        pulse_start();
        clocks = 0;
        while (!busy && clocks < START_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        clocks = 0;
        while (busy !== 1'b0 && clocks < CONVERSION_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        if (valid !== 1'b1)
            $fatal(1, "sopra_ctrl_reset_tb: no conversion %s", moment);
        repeat (4) @(negedge clk);
        checking = 1'b0;
    endtask

    int resets;

    initial begin
        checking        = 1'b0;
        unknown_outputs = 0;
        samples         = 0;
        resets          = 0;
        start           = 1'b0;
        rst_n           = 1'b0;
        fraction        = FRACTION;

        // Power-up, from X
        reset_and_convert(POWER_UP, 2);
        resets++;

        for (int state = STATE_OFF; state <= STATE_DONE; state++)
            for (int phase = 0; phase < PHASES; phase++) begin
                enter(state, phase);
                reset_and_convert(state, phase);
                resets++;
            end

        $display("%0d resets, %0d output samples checked", resets, samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
