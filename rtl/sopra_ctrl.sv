// ---------------------------------------------------------------------------
// sopra_ctrl.sv  -  SOPRA single-slope conversion controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sopra_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        comp,
    input  logic        step0,
    input  logic        step1,
    output logic        en,
    output logic        en_ramp,
    output logic        ramp_reset,
    output logic        listen,
    output logic [7:0]  code,
    output logic        valid,
    output logic        busy,
    output logic        overflow,
    output logic [10:0] count0,
    output logic [10:0] count1,
    output logic [10:0] count2
);

    // Timing in clock periods, stamps in half periods
    localparam int unsigned WAKE_CLOCKS     = 200;
    localparam int unsigned RAMP_ON_CLOCKS  = 16;
    localparam int unsigned OFF_CLOCKS      = 32;
    localparam int unsigned HOLD_CLOCKS     = 16;
    localparam int unsigned FORCE_CLOCKS    = 5;
    localparam int unsigned QUOTIENT_BITS   = 9;
    localparam logic [10:0] OVERFLOW_HALVES = 11'd1400;
    localparam logic [10:0] SPAN_HALVES     = 11'd128;
    localparam logic [10:0] EARLY_HALVES    = 11'd4;

    typedef enum logic [2:0] {
        OFF,
        WAKE,
        RAMP,
        DIVIDE,
        DONE
    } state_t;

    // Step register position: 00 ground, 01 input, 11 reference, 10 past it
    function automatic logic [1:0] position(input logic q1, input logic q0);
        case ({q1, q0})
            2'b00:   position = 2'd0;
            2'b01:   position = 2'd1;
            2'b11:   position = 2'd2;
            default: position = 2'd3;
        endcase
    endfunction

    state_t      state;
    logic [7:0]  wake_count;
    logic [5:0]  off_count;
    logic [10:0] halves;
    logic [1:0]  position_seen;
    logic [4:0]  hold_count;
    logic [2:0]  force_count;
    logic [2:0]  copied;
    logic [10:0] remainder;
    logic [8:0]  quotient;
    logic [3:0]  bit_count;

    // Reset: asserted at once, released on the clock through two flops
    logic reset_1, reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_1 <= 1'b0;
            reset_n <= 1'b0;
        end else begin
            reset_1 <= 1'b1;
            reset_n <= reset_1;
        end
    end

    // Synchroniser of comp, step0 and step1, two flops on each clock edge
    logic [2:0] inputs;
    logic [2:0] rise_1, rise_2;
    logic [2:0] fall_1, fall_2;
    assign inputs = {step1, step0, comp};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            rise_1 <= '0;
            rise_2 <= '0;
        end else begin
            rise_1 <= inputs;
            rise_2 <= rise_1;
        end
    end

    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            fall_1 <= '0;
            fall_2 <= '0;
        end else begin
            fall_1 <= inputs;
            fall_2 <= fall_1;
        end
    end

    // Each rising edge sees two new samples, half a period apart:
    // the early one two periods back, the late one one and a half.
    logic [1:0] position_early, position_late;
    logic       comp_early, comp_late;
    assign position_early = position(rise_2[2], rise_2[1]);
    assign position_late  = position(fall_2[2], fall_2[1]);
    assign comp_early     = rise_2[0];
    assign comp_late      = fall_2[0];

    // A step is stamped at the first sample that shows it; a stamp passed over
    // within one sample gets the same value. The fixed latency of the register
    // and the synchroniser cancels in the code.
    logic       backward, reached_end, unmoved, still_high;
    logic [2:0] passed_early, passed_late;
    assign backward    = position_early < position_seen || position_late < position_early;
    assign reached_end = position_late == 2'd3;
    assign unmoved     = position_early == position_seen && position_late == position_seen;
    assign still_high  = comp_early && comp_late && unmoved
                         && (position_seen == 2'd1 || position_seen == 2'd2);

    always_comb begin
        for (int i = 0; i < 3; i++) begin
            passed_early[i] = position_seen <= 2'(i) && 2'(i) < position_early;
            passed_late[i]  = position_early <= 2'(i) && 2'(i) < position_late;
        end
    end

    // Start is edge-triggered, and every edge is served. An edge while busy
    // or within the off time is held, and the edges before that conversion
    // begins merge into it. Start high at the release of reset is an edge.
    logic start_1, start_2, start_3, start_edge, request;
    assign start_edge = start_2 && !start_3;

    // start_1 and start_2 run from the release of rst_n, so that a start
    // within the two clocks of reset recovery is not lost
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_1 <= 1'b0;
            start_2 <= 1'b0;
        end else begin
            start_1 <= start;
            start_2 <= start_1;
        end
    end

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            start_3 <= 1'b0;
        else
            start_3 <= start_2;
    end

    // Divider operands
    logic [10:0] numerator, denominator;
    logic [11:0] shifted;
    assign numerator   = count1 - count0;
    assign denominator = count2 - count0;
    assign shifted     = {remainder, 1'b0};

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state         <= OFF;
            wake_count    <= '0;
            off_count     <= '0;
            halves        <= '0;
            position_seen <= '0;
            hold_count    <= '0;
            force_count   <= '0;
            copied        <= '0;
            remainder     <= '0;
            quotient      <= '0;
            bit_count     <= '0;
            request       <= 1'b0;
            en            <= 1'b0;
            en_ramp       <= 1'b0;
            ramp_reset    <= 1'b1;
            listen        <= 1'b0;
            code          <= '0;
            valid         <= 1'b0;
            busy          <= 1'b0;
            overflow      <= 1'b0;
            count0        <= '0;
            count1        <= '0;
            count2        <= '0;
        end else begin
            if (start_edge)
                request <= 1'b1;

            case (state)

                // Idle, en low; the off time also runs after reset
                OFF, DONE: begin
                    if (off_count != OFF_CLOCKS[5:0])
                        off_count <= off_count + 6'd1;
                    if (request && off_count == OFF_CLOCKS[5:0]) begin
                        state      <= WAKE;
                        request    <= start_edge;
                        wake_count <= '0;
                        en         <= 1'b1;
                        valid      <= 1'b0;
                        overflow   <= 1'b0;
                        busy       <= 1'b1;
                        code       <= '0;
                        count0     <= '0;
                        count1     <= '0;
                        count2     <= '0;
                    end
                end

                // Reference settling, ramp and comparator on for the last clocks
                WAKE: begin
                    wake_count <= wake_count + 8'd1;
                    if (wake_count == 8'(WAKE_CLOCKS - RAMP_ON_CLOCKS - 1))
                        en_ramp <= 1'b1;
                    if (wake_count == 8'(WAKE_CLOCKS - 1)) begin
                        state         <= RAMP;
                        ramp_reset    <= 1'b0;
                        listen        <= 1'b1;
                        halves        <= '0;
                        position_seen <= '0;
                        hold_count    <= '0;
                        force_count   <= '0;
                        copied        <= '0;
                    end
                end

                // Three stamps on one ramp, stepped by the comparator
                RAMP: begin
                    halves        <= halves + 11'd2;
                    position_seen <= position_late;
                    listen        <= 1'b1;

                    // Stamps
                    for (int i = 0; i < 3; i++) begin
                        if ((passed_early[i] || passed_late[i]) && !copied[i]) begin
                            case (i)
                                0:       count0 <= passed_early[i] ? halves : halves + 11'd1;
                                1:       count1 <= passed_early[i] ? halves : halves + 11'd1;
                                default: count2 <= passed_early[i] ? halves : halves + 11'd1;
                            endcase
                        end
                    end

                    // Window of a forced step; a later step is a crossing again
                    if (force_count != '0)
                        force_count <= force_count - 3'd1;
                    if (force_count == 3'd1 || !unmoved)
                        copied <= '0;

                    // Still high: the ramp had passed the new level when the mux
                    // reached it. Copy the previous stamp and force the next step
                    // with one clock of listen low.
                    if (!still_high) begin
                        hold_count <= '0;
                    end else if (hold_count != 5'(HOLD_CLOCKS - 1)) begin
                        hold_count <= hold_count + 5'd1;
                    end else begin
                        hold_count  <= '0;
                        listen      <= 1'b0;
                        force_count <= 3'(FORCE_CLOCKS);
                        if (position_seen == 2'd1) begin
                            count1    <= count0;
                            copied[1] <= 1'b1;
                        end else begin
                            count2    <= count1;
                            copied[2] <= 1'b1;
                        end
                    end

                    if (backward || halves >= OVERFLOW_HALVES) begin
                        // Step register out of sequence, or no reference crossing:
                        // full scale, flagged
                        state      <= DONE;
                        code       <= 8'd255;
                        overflow   <= 1'b1;
                        valid      <= 1'b1;
                        busy       <= 1'b0;
                        off_count  <= '0;
                        en         <= 1'b0;
                        en_ramp    <= 1'b0;
                        ramp_reset <= 1'b1;
                        listen     <= 1'b0;
                    end else if (reached_end) begin
                        state      <= DIVIDE;
                        en         <= 1'b0;
                        en_ramp    <= 1'b0;
                        ramp_reset <= 1'b1;
                        listen     <= 1'b0;
                        bit_count  <= '0;
                        quotient   <= '0;
                    end
                end

                // Restoring division, one quotient bit a clock
                DIVIDE: begin
                    bit_count <= bit_count + 4'd1;
                    if (bit_count == 4'd0) begin
                        remainder <= numerator;
                    end else if (bit_count <= 4'(QUOTIENT_BITS)) begin
                        if (shifted >= {1'b0, denominator}) begin
                            remainder <= 11'(shifted - {1'b0, denominator});
                            quotient  <= {quotient[7:0], 1'b1};
                        end else begin
                            remainder <= shifted[10:0];
                            quotient  <= {quotient[7:0], 1'b0};
                        end
                    end else begin
                        // A span under 64 counts, far below any live die, means a dead
                        // reference; a ground stamp under two clocks, a comparator that
                        // was high at release. Both flagged. Otherwise round half up,
                        // clip at full scale.
                        if (denominator < SPAN_HALVES || count0 < EARLY_HALVES) begin
                            code     <= 8'd255;
                            overflow <= 1'b1;
                        end else if (numerator >= denominator || quotient >= 9'd511) begin
                            code <= 8'd255;
                        end else begin
                            code <= 8'((quotient + 9'd1) >> 1);
                        end
                        state     <= DONE;
                        valid     <= 1'b1;
                        busy      <= 1'b0;
                        off_count <= '0;
                    end
                end

                // Unreachable: idle outputs
                default: begin
                    state      <= OFF;
                    off_count  <= '0;
                    en         <= 1'b0;
                    en_ramp    <= 1'b0;
                    ramp_reset <= 1'b1;
                    listen     <= 1'b0;
                    busy       <= 1'b0;
                end
            endcase
        end
    end

endmodule
