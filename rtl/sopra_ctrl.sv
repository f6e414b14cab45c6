// ---------------------------------------------------------------------------
// sopra_ctrl.sv  -  SOPRA single-slope conversion controller
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sopra_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        comp,
    output logic        en,
    output logic        en_ramp,
    output logic        ramp_reset,
    output logic        sel_ground,
    output logic        sel_input,
    output logic        sel_reference,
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
    localparam int unsigned BLANK_CLOCKS    = 4;
    localparam int unsigned HOLD_CLOCKS     = 16;
    localparam int unsigned QUOTIENT_BITS   = 9;
    localparam logic [10:0] OVERFLOW_HALVES = 11'd1400;

    typedef enum logic [2:0] {
        OFF,
        WAKE,
        RAMP,
        DIVIDE,
        DONE
    } state_t;

    // Crossing being stamped
    typedef enum logic [1:0] {
        GROUND,
        INPUT,
        REFERENCE
    } step_t;

    state_t      state;
    step_t       step;
    logic [7:0]  wake_count;
    logic [5:0]  off_count;
    logic [10:0] halves;
    logic        dead;
    logic [2:0]  blank_count;
    logic [4:0]  hold_count;
    logic        armed;
    logic [10:0] remainder;
    logic [8:0]  quotient;
    logic [3:0]  bit_count;

    // Comparator synchroniser, two flops on each clock edge
    logic comp_rise_1, comp_rise_2;
    logic comp_fall_1, comp_fall_2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_rise_1 <= 1'b0;
            comp_rise_2 <= 1'b0;
        end else begin
            comp_rise_1 <= comp;
            comp_rise_2 <= comp_rise_1;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comp_fall_1 <= 1'b0;
            comp_fall_2 <= 1'b0;
        end else begin
            comp_fall_1 <= comp;
            comp_fall_2 <= comp_fall_1;
        end
    end

    // Each rising edge sees two new samples, half a period apart:
    // sample_early two periods back, sample_late one and a half.
    logic sample_early, sample_late;
    assign sample_early = comp_rise_2;
    assign sample_late  = comp_fall_2;

    // A crossing is the first high sample after a low one; stamps carry the
    // synchroniser's fixed latency of four half periods, which cancels in the code.
    logic        rise_early, rise_late, crossing, still_high;
    logic [10:0] stamp;
    assign rise_early = armed && sample_early;
    assign rise_late  = (armed || !sample_early) && sample_late;
    assign crossing   = rise_early || rise_late;
    assign still_high = !armed && sample_early && sample_late;
    assign stamp      = rise_early ? halves : halves + 11'd1;

    // Start is edge-triggered: a rising edge while idle requests one conversion
    logic start_1, start_2, start_3, request;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_1 <= 1'b0;
            start_2 <= 1'b0;
            start_3 <= 1'b0;
        end else begin
            start_1 <= start;
            start_2 <= start_1;
            start_3 <= start_2;
        end
    end

    // Divider operands
    logic [10:0] numerator, denominator;
    logic [11:0] shifted;
    assign numerator   = count1 - count0;
    assign denominator = count2 - count0;
    assign shifted     = {remainder, 1'b0};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= OFF;
            step          <= GROUND;
            wake_count    <= '0;
            off_count     <= '0;
            halves        <= '0;
            dead          <= 1'b0;
            blank_count   <= '0;
            hold_count    <= '0;
            armed         <= 1'b0;
            remainder     <= '0;
            quotient      <= '0;
            bit_count     <= '0;
            request       <= 1'b0;
            en            <= 1'b0;
            en_ramp       <= 1'b0;
            ramp_reset    <= 1'b1;
            sel_ground    <= 1'b0;
            sel_input     <= 1'b0;
            sel_reference <= 1'b0;
            code          <= '0;
            valid         <= 1'b0;
            busy          <= 1'b0;
            overflow      <= 1'b0;
            count0        <= '0;
            count1        <= '0;
            count2        <= '0;
        end else begin
            case (state)

                // Idle, en low; the off time also runs after reset
                OFF, DONE: begin
                    if (off_count != OFF_CLOCKS[5:0])
                        off_count <= off_count + 6'd1;
                    if (start_2 && !start_3)
                        request <= 1'b1;
                    if (request && off_count == OFF_CLOCKS[5:0]) begin
                        state      <= WAKE;
                        request    <= 1'b0;
                        wake_count <= '0;
                        en         <= 1'b1;
                        sel_ground <= 1'b1;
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
                        state       <= RAMP;
                        ramp_reset  <= 1'b0;
                        step        <= GROUND;
                        halves      <= '0;
                        dead        <= 1'b0;
                        blank_count <= '0;
                        hold_count  <= '0;
                        armed       <= 1'b0;
                    end
                end

                // Three stamps on one ramp
                RAMP: begin
                    halves <= halves + 11'd2;

                    if (halves >= OVERFLOW_HALVES) begin
                        // No reference crossing: full scale, flagged
                        state         <= DONE;
                        code          <= 8'd255;
                        overflow      <= 1'b1;
                        valid         <= 1'b1;
                        busy          <= 1'b0;
                        off_count     <= '0;
                        en            <= 1'b0;
                        en_ramp       <= 1'b0;
                        ramp_reset    <= 1'b1;
                        sel_ground    <= 1'b0;
                        sel_input     <= 1'b0;
                        sel_reference <= 1'b0;
                    end else if (dead) begin
                        // Break-before-make over, next level on the mux
                        dead          <= 1'b0;
                        sel_input     <= (step == INPUT);
                        sel_reference <= (step == REFERENCE);
                        blank_count   <= 3'(BLANK_CLOCKS - 1);
                        hold_count    <= '0;
                        armed         <= 1'b0;
                    end else if (blank_count != '0) begin
                        // Two clocks of blanking after the mux step; the count also
                        // covers the synchroniser's two clocks of latency
                        blank_count <= blank_count - 3'd1;
                    end else if (crossing || (step != GROUND && still_high
                                              && hold_count == 5'(HOLD_CLOCKS - 1))) begin
                        // Stamp, or copy the previous stamp once the comparator
                        // has stayed high for the whole hold time
                        case (step)
                            GROUND:    count0 <= stamp;
                            INPUT:     count1 <= crossing ? stamp : count0;
                            default:   count2 <= crossing ? stamp : count1;
                        endcase
                        sel_ground <= 1'b0;
                        sel_input  <= 1'b0;
                        if (step == REFERENCE) begin
                            state         <= DIVIDE;
                            sel_reference <= 1'b0;
                            en            <= 1'b0;
                            en_ramp       <= 1'b0;
                            ramp_reset    <= 1'b1;
                            bit_count     <= '0;
                            quotient      <= '0;
                        end else begin
                            if (step == GROUND)
                                step <= INPUT;
                            else
                                step <= REFERENCE;
                            dead <= 1'b1;
                        end
                    end else begin
                        armed <= armed || !sample_early || !sample_late;
                        if (step != GROUND && still_high)
                            hold_count <= hold_count + 5'd1;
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
                        // Round half up, clip at full scale
                        if (numerator >= denominator || quotient >= 9'd511)
                            code <= 8'd255;
                        else
                            code <= 8'((quotient + 9'd1) >> 1);
                        state     <= DONE;
                        valid     <= 1'b1;
                        busy      <= 1'b0;
                        off_count <= '0;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

endmodule
