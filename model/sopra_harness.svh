// ---------------------------------------------------------------------------
// sopra_harness.svh  -  controller joined to the model, for testbenches
// ---------------------------------------------------------------------------
// The including module defines CLOCK_NS and SUPPLY_V and drives rst_n,
// start and fraction; POWER_UP names no state of the controller.

    logic        clk, rst_n, start;
    logic        comp, step0, step1;
    logic        en, en_ramp, ramp_reset, listen;
    logic [7:0]  code;
    logic        valid, busy, overflow;
    logic [10:0] count0, count1, count2;
    real         vin, vref;

    sopra_ctrl controller (
        .clk(clk), .rst_n(rst_n), .start(start),
        .comp(comp), .step0(step0), .step1(step1),
        .en(en), .en_ramp(en_ramp), .ramp_reset(ramp_reset), .listen(listen),
        .code(code), .valid(valid), .busy(busy), .overflow(overflow),
        .count0(count0), .count1(count1), .count2(count2)
    );

    sopra_adc_model macro (
        .vdda(SUPPLY_V), .vddd(SUPPLY_V), .vss(0.0), .vin(vin),
        .en_in(en), .en_ramp_in(en_ramp), .ramp_reset_in(ramp_reset), .listen_in(listen),
        .comp_out(comp), .step0_out(step0), .step1_out(step1), .vref(vref)
    );

    initial clk = 1'b0;
    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Input follows the reference, as the transistor bench's source does
    real fraction;
    always @(vref or fraction) vin = fraction * vref;

    // Controller state told from the ports alone
    localparam int POWER_UP     = 0;
    localparam int STATE_OFF    = 1;
    localparam int STATE_WAKE   = 2;
    localparam int STATE_RAMP   = 3;
    localparam int STATE_DIVIDE = 4;
    localparam int STATE_DONE   = 5;

    function automatic int state_seen();
        if (valid)      return STATE_DONE;
        if (!busy)      return STATE_OFF;
        if (!en)        return STATE_DIVIDE;
        if (ramp_reset) return STATE_WAKE;
        return STATE_RAMP;
    endfunction

    function automatic string state_name(input int state);
        case (state)
            POWER_UP:     return "power-up";
            STATE_OFF:    return "OFF";
            STATE_WAKE:   return "WAKE";
            STATE_RAMP:   return "RAMP";
            STATE_DIVIDE: return "DIVIDE";
            default:      return "DONE";
        endcase
    endfunction

    // Start pulse of one clock
    task automatic pulse_start();
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    endtask

