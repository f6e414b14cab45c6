// ---------------------------------------------------------------------------
// sopra_ctrl_tb.sv  -  self-checking controller bench on the model
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module sopra_ctrl_tb;

    localparam real CLOCK_NS   = 125.0;
    localparam real HALF_NS    = 62.5;
    localparam real SUPPLY_V   = 1.2;
    localparam int  PARAMETERS = 12;
    localparam int  CORNERS    = 3;

    // Limits by count
    localparam int START_CLOCKS      = 64;
    localparam int CONVERSION_CLOCKS = 2000;
    localparam int HELD_CLOCKS       = 400;
    localparam int RANDOM_CASES      = 300;
    localparam int CORNER_CASES      = 20;

    // Controller limits, in half periods
    localparam real OVERFLOW_HALVES = 1400.0;
    localparam real SPAN_HALVES     = 128.0;

    // Ground step after release below which count0 is under 4 half periods
    localparam real EARLY_NS        = 62.5;

    // Still-high copy: 16 clocks of hold, synchroniser and one clock of
    // listen low, known to a few clocks only
    localparam real FORCE_NS        = 20.0 * CLOCK_NS;
    localparam real FORCE_MARGIN_NS = 4.0 * CLOCK_NS;

    // Parameter indices, in the model's order
    localparam int VREF             = 0;
    localparam int VREF_TAU         = 1;
    localparam int CURRENT          = 2;
    localparam int CONDUCTANCE      = 3;
    localparam int CAPACITANCE      = 4;
    localparam int START_LEVEL      = 5;
    localparam int OFFSET_GROUND    = 6;
    localparam int OFFSET_REFERENCE = 7;
    localparam int DELAY_GROUND     = 8;
    localparam int DELAY_REFERENCE  = 9;
    localparam int FALL_DELAY       = 10;
    localparam int STEP_DELAY       = 11;

    localparam int TYPICAL   = 0;
    localparam int SLOW_COLD = 1;
    localparam int FAST_HOT  = 2;

    `include "sopra_harness.svh"

    // -----------------------------------------------------------------------
    // Parameter sets
    // -----------------------------------------------------------------------
    real corner_values [CORNERS * PARAMETERS];
    real p             [PARAMETERS];

    function automatic string parameter_name(input int index);
        case (index)
            VREF:             return "vref_v";
            VREF_TAU:         return "vref_tau_us";
            CURRENT:          return "ramp_current_na";
            CONDUCTANCE:      return "ramp_conductance_ns";
            CAPACITANCE:      return "ramp_capacitance_pf";
            START_LEVEL:      return "ramp_start_mv";
            OFFSET_GROUND:    return "offset_ground_mv";
            OFFSET_REFERENCE: return "offset_reference_mv";
            DELAY_GROUND:     return "delay_ground_ns";
            DELAY_REFERENCE:  return "delay_reference_ns";
            FALL_DELAY:       return "fall_delay_ns";
            STEP_DELAY:       return "step_delay_ns";
            default:          return "";
        endcase
    endfunction

    function automatic string corner_name(input int corner);
        case (corner)
            TYPICAL:   return "typical";
            SLOW_COLD: return "slow_cold";
            default:   return "fast_hot";
        endcase
    endfunction

    // Corner file named by +typical=FILE, +slow_cold=FILE or +fast_hot=FILE,
    // read by the model's own reader
    task automatic read_corner(input int corner);
        string file_name;
        bit    found;

        case (corner)
            TYPICAL:   found = $value$plusargs("typical=%s", file_name);
            SLOW_COLD: found = $value$plusargs("slow_cold=%s", file_name);
            default:   found = $value$plusargs("fast_hot=%s", file_name);
        endcase
        if (!found)
            $fatal(1, "sopra_ctrl_tb: no +%s=FILE", corner_name(corner));
        macro.read_file(file_name);
        for (int i = 0; i < PARAMETERS; i++)
            corner_values[corner * PARAMETERS + i] = macro.file_values[i];
    endtask

    task automatic load_corner(input int corner);
        for (int i = 0; i < PARAMETERS; i++)
            p[i] = corner_values[corner * PARAMETERS + i];
    endtask

    // The model's own parameters, rewritten before each conversion
    task automatic apply_parameters();
        macro.vref_v               = p[VREF];
        macro.vref_tau_us          = p[VREF_TAU];
        macro.ramp_current_na      = p[CURRENT];
        macro.ramp_conductance_ns  = p[CONDUCTANCE];
        macro.ramp_capacitance_pf  = p[CAPACITANCE];
        macro.ramp_start_mv        = p[START_LEVEL];
        macro.offset_ground_mv     = p[OFFSET_GROUND];
        macro.offset_reference_mv  = p[OFFSET_REFERENCE];
        macro.delay_ground_ns      = p[DELAY_GROUND];
        macro.delay_reference_ns   = p[DELAY_REFERENCE];
        macro.fall_delay_ns        = p[FALL_DELAY];
        macro.step_delay_ns        = p[STEP_DELAY];
    endtask

    // Fixed-seed xorshift, the same sequence in both simulators
    logic [31:0] random_state;

    task automatic draw_uniform(output real uniform);
        int bits;
        random_state = random_state ^ (random_state << 13);
        random_state = random_state ^ (random_state >> 17);
        random_state = random_state ^ (random_state << 5);
        bits         = int'(random_state[31:8]);
        uniform      = bits / 16777216.0;
    endtask

    // Each parameter drawn between the corners' least and greatest value
    task automatic draw_parameters();
        real low, high, value, uniform;
        for (int i = 0; i < PARAMETERS; i++) begin
            low  = corner_values[i];
            high = corner_values[i];
            for (int corner = 1; corner < CORNERS; corner++) begin
                value = corner_values[corner * PARAMETERS + i];
                if (value < low)  low  = value;
                if (value > high) high = value;
            end
            draw_uniform(uniform);
            p[i] = low + uniform * (high - low);
        end
    endtask

    // -----------------------------------------------------------------------
    // Expected code from the model's equations
    // -----------------------------------------------------------------------
    function automatic real offset_v(input real level);
        return 1.0e-3 * (p[OFFSET_GROUND] + (p[OFFSET_REFERENCE] - p[OFFSET_GROUND]) * level / p[VREF]);
    endfunction

    function automatic real delay_ns(input real level);
        return p[DELAY_GROUND] + (p[DELAY_REFERENCE] - p[DELAY_GROUND]) * level / p[VREF];
    endfunction

    // Ramp: C dv/dt = I - G v, with C/I and C/G in ms, summed as a series
    // where the model does
    localparam real MS_NS  = 1.0e6;
    localparam real SERIES = 1.0e-6;

    // Ramp level a time after release
    function automatic real ramp_v(input real after_ns);
        real start_v, elapsed, x;
        start_v = p[START_LEVEL] * 1.0e-3;
        elapsed = after_ns / MS_NS;
        x       = p[CONDUCTANCE] * elapsed / p[CAPACITANCE];
        if (x < SERIES && x > -SERIES)
            return start_v + (p[CURRENT] - p[CONDUCTANCE] * start_v) * elapsed
                             / p[CAPACITANCE] * (1.0 - x / 2.0);
        return start_v + (p[CURRENT] / p[CONDUCTANCE] - start_v) * (1.0 - $exp(-x));
    endfunction

    // Time after release at which the ramp reaches level; negative for never
    function automatic real reach_ns(input real level);
        real start_v, drive, y, ratio;
        start_v = p[START_LEVEL] * 1.0e-3;
        if (level <= start_v)
            return 0.0;
        drive = p[CURRENT] - p[CONDUCTANCE] * level;
        if (drive <= 0.0)
            return -1.0;
        y = p[CONDUCTANCE] * (level - start_v) / drive;
        if (y < SERIES && y > -SERIES) ratio = 1.0 - y / 2.0;
        else                           ratio = $ln(1.0 + y) / y;
        return MS_NS * p[CAPACITANCE] * (level - start_v) / drive * ratio;
    endfunction

    // Results of expect_conversion
    real expected_code, expected_span, expected_input, expected_end;
    bit  expected_overflow, expected_either, input_passed, reference_passed;
    real passed_margin_v;

    // Comparator edges t0, t1, t2 of ground, input and reference after
    // release. A level whose threshold the ramp has passed when the mux
    // reaches it keeps the comparator high: its stamp is the previous one.
    task automatic expect_conversion(input real input_fraction);
        real level [3];
        real edge_ns [3];
        real arrive, threshold, reach, end_margin, early_ns;
        bit  never;

        level[0]          = 0.0;
        level[1]          = input_fraction * p[VREF];
        level[2]          = p[VREF];
        arrive            = 0.0;
        never             = 1'b0;
        input_passed      = 1'b0;
        reference_passed  = 1'b0;
        end_margin        = 0.01;
        passed_margin_v   = 1.0;
        for (int k = 0; k < 3; k++) begin
            edge_ns[k] = 0.0;
            if (!never) begin
                threshold = level[k] + offset_v(level[k]);
                if (k > 0 && ramp_v(arrive) - threshold < passed_margin_v
                          && threshold - ramp_v(arrive) < passed_margin_v) begin
                    if (ramp_v(arrive) > threshold) passed_margin_v = ramp_v(arrive) - threshold;
                    else                            passed_margin_v = threshold - ramp_v(arrive);
                end
                if (k > 0 && ramp_v(arrive) >= threshold) begin
                    edge_ns[k] = edge_ns[k - 1];
                    arrive     = arrive + FORCE_NS;
                    end_margin = FORCE_MARGIN_NS;
                    if (k == 1) input_passed     = 1'b1;
                    else        reference_passed = 1'b1;
                end else begin
                    reach = reach_ns(threshold);
                    if (reach < 0.0) begin
                        never = 1'b1;
                    end else begin
                        edge_ns[k] = reach + delay_ns(level[k]);
                        arrive     = edge_ns[k] + p[STEP_DELAY];
                    end
                end
            end
        end

        // A comparator high while the ramp is held at 0 V steps the mux at the
        // release; a ground step within half a clock of release gives count0
        // under four half periods. Both end in overflow.
        early_ns = (offset_v(0.0) <= 0.0) ? 0.0 : edge_ns[0] + p[STEP_DELAY];

        // The step state reaches its end at arrive; the controller first sees
        // it at the clock k = ceil(arrive / T + 1/2), with 2k half periods
        // counted, and ends in overflow once 1,400 are counted.
        expected_end      = arrive;
        expected_span     = (edge_ns[2] - edge_ns[0]) / HALF_NS;
        expected_input    = (edge_ns[1] - edge_ns[0]) / HALF_NS;
        expected_overflow = never;
        expected_either   = 1'b0;
        if (!never) begin
            if (arrive > (OVERFLOW_HALVES / 2.0 - 1.5) * CLOCK_NS + end_margin)
                expected_overflow = 1'b1;
            else if (arrive > (OVERFLOW_HALVES / 2.0 - 1.5) * CLOCK_NS - end_margin)
                expected_either = 1'b1;
            if (expected_span < SPAN_HALVES - 1.0)
                expected_overflow = 1'b1;
            else if (expected_span < SPAN_HALVES + 1.0)
                expected_either = 1'b1;
            if (early_ns < EARLY_NS - 1.0)
                expected_overflow = 1'b1;
            else if (early_ns < EARLY_NS + 1.0)
                expected_either = 1'b1;
        end
        if (expected_overflow) begin
            expected_code = 255.0;
        end else begin
            expected_code = 256.0 * expected_input / expected_span;
            if (expected_code > 255.0) expected_code = 255.0;
        end
    endtask

    // Bound on |code - expected|. Each stamp lands within one half period
    // after its edge, so n1 - n0 and n2 - n0 are each off by under one half
    // period, and (n1 - n0) / (n2 - n0) by under 1 / (span - 1) for a ratio
    // up to 1; the divider's rounding adds half an LSB. With a span of at
    // least 480 half periods, the shortest case of a live die, this stays
    // under 1.05 LSB.
    function automatic real code_bound(input real span);
        return 0.5 + 256.0 / (span - 1.0) + 0.01;
    endfunction

    // -----------------------------------------------------------------------
    // Conversions and checks
    // -----------------------------------------------------------------------
    int    failures, cases, either_cases;
    bit    verbose;
    real   worst_error, worst_bound;
    string label;
    bit    case_failed;

    task automatic print_parameters();
        $display("    parameters %s %g %s %g %s %g %s %g %s %g %s %g",
                 parameter_name(0), p[0], parameter_name(1), p[1], parameter_name(2), p[2],
                 parameter_name(3), p[3], parameter_name(4), p[4], parameter_name(5), p[5]);
        $display("               %s %g %s %g %s %g %s %g %s %g %s %g",
                 parameter_name(6), p[6], parameter_name(7), p[7], parameter_name(8), p[8],
                 parameter_name(9), p[9], parameter_name(10), p[10], parameter_name(11), p[11]);
    endtask

    // A case counts once, however many of its checks fail
    task automatic begin_case(input string name);
        label       = name;
        case_failed = 1'b0;
    endtask

    task automatic end_case();
        cases++;
        if (case_failed) failures++;
    endtask

    task automatic fail(input string reason);
        string either;
        either = "";
        if (expected_either) either = " or not";
        case_failed = 1'b1;
        $display("FAIL %s: %s", label, reason);
        $display("    fraction %.6f, code %0d, overflow %0d, valid %0d, counts %0d %0d %0d",
                 fraction, code, overflow, valid, count0, count1, count2);
        $display("    expected code %.3f within %.3f, overflow %0d%s, spans %.2f %.2f half periods",
                 expected_code, code_bound(expected_span), expected_overflow,
                 either, expected_input, expected_span);
        print_parameters();
    endtask

    // Forced steps: a clock of listen low within the ramp
    int forced_steps;

    always @(negedge clk)
        if (busy === 1'b1 && ramp_reset === 1'b0 && listen === 1'b0)
            forced_steps++;

    // Model parameters, expectation and input of the next conversion
    task automatic prepare(input real input_fraction);
        apply_parameters();
        expect_conversion(input_fraction);
        fraction     = input_fraction;
        forced_steps = 0;
    endtask

    // Wait for busy, then for its end
    task automatic wait_done(output bit finished);
        int clocks;
        clocks = 0;
        while (!busy && clocks < START_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        clocks = 0;
        while (busy && clocks < CONVERSION_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        finished = valid && !busy;
    endtask

    // A hung controller is reset so that the next case starts clean
    task automatic recover();
        @(negedge clk) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // Compare the finished conversion with the expected one
    task automatic judge();
        real error, bound;
        if (expected_either) either_cases++;
        bound = code_bound(expected_span);
        if (expected_overflow && !expected_either) begin
            if (code != 8'd255 || overflow !== 1'b1)
                fail("overflow and code 255 expected");
        end else if (expected_either && overflow === 1'b1) begin
            if (code != 8'd255)
                fail("overflow without code 255");
        end else begin
            error = $itor(code) - expected_code;
            if (error < 0.0) error = -error;
            if (error / bound > worst_error / worst_bound) begin
                worst_error = error;
                worst_bound = bound;
            end
            if (overflow !== 1'b0)
                fail("overflow not expected");
            else if (error > bound)
                fail("code outside the bound");
            else if ($itor(count2 - count0) - expected_span > 1.01
                     || expected_span - $itor(count2 - count0) > 1.01
                     || $itor(count1 - count0) - expected_input > 1.01
                     || expected_input - $itor(count1 - count0) > 1.01)
                fail("stamp differences off by a half period or more");
            else if (passed_margin_v > 1.0e-6
                     && forced_steps != int'(input_passed) + int'(reference_passed))
                fail($sformatf("%0d forced steps, %0d expected", forced_steps,
                               int'(input_passed) + int'(reference_passed)));
        end
        if (verbose && expected_overflow)
            $display("case %s: fraction %.6f, code %0d, overflow %0d, expected 255 with overflow",
                     label, fraction, code, overflow);
        else if (verbose)
            $display("case %s: fraction %.6f, code %0d, expected %.3f within %.3f, overflow %0d, forced steps %0d",
                     label, fraction, code, expected_code, bound, overflow, forced_steps);
    endtask

    // One conversion at the current parameter set and fraction
    task automatic convert_and_judge(input real input_fraction);
        bit finished;
        prepare(input_fraction);
        pulse_start();
        wait_done(finished);
        if (!finished) begin
            fail("no result within the clock limit");
            recover();
        end else begin
            judge();
        end
    endtask

    task automatic check_conversion(input string name, input real input_fraction);
        begin_case(name);
        convert_and_judge(input_fraction);
        end_case();
    endtask

    // Lowest input fraction whose level leaves the reference passed
    task automatic reference_reach(output real reach);
        real low, high, middle;
        low  = 0.9;
        high = 1.0;
        for (int i = 0; i < 40; i++) begin
            middle = 0.5 * (low + high);
            expect_conversion(middle);
            if (reference_passed) high = middle;
            else                  low  = middle;
        end
        reach = high;
    endtask

    // Ramp current that ends the step sequence at a time after release
    task automatic current_for_end(input real input_fraction, input real end_ns,
                                   output real current);
        real low, high;
        low  = 5.0;
        high = 100.0;
        for (int i = 0; i < 60; i++) begin
            p[CURRENT] = 0.5 * (low + high);
            expect_conversion(input_fraction);
            if (expected_end > end_ns) low  = p[CURRENT];
            else                       high = p[CURRENT];
        end
        current = 0.5 * (low + high);
    endtask

    // Ramp current that spans the reference in span_halves half periods
    task automatic current_for_span(input real span_halves, output real current);
        real low, high;
        low  = 10.0;
        high = 500.0;
        for (int i = 0; i < 60; i++) begin
            p[CURRENT] = 0.5 * (low + high);
            expect_conversion(0.5);
            if (expected_span > span_halves) low  = p[CURRENT];
            else                             high = p[CURRENT];
        end
        current = 0.5 * (low + high);
    endtask

    // A conversion whose expected span lies on the named side of the span
    // floor, away from it and from the overflow, so that the case tests
    // that side: under the floor it must end in overflow, over it convert
    task automatic check_span(input string name, input bit under, input real input_fraction);
        begin_case(name);
        apply_parameters();
        expect_conversion(input_fraction);
        if (expected_either || (expected_span < SPAN_HALVES) != under
                            || expected_overflow != under)
            fail($sformatf("case set up wrong: expected span %.2f half periods, overflow %0d",
                           expected_span, expected_overflow));
        else
            convert_and_judge(input_fraction);
        end_case();
    endtask

    // Input fraction whose threshold the ramp has just reached at the input step
    function automatic real ground_reach();
        real arrive, slope_share;
        arrive      = reach_ns(offset_v(0.0)) + delay_ns(0.0) + p[STEP_DELAY];
        slope_share = 1.0 + 1.0e-3 * (p[OFFSET_REFERENCE] - p[OFFSET_GROUND]) / p[VREF];
        return (ramp_v(arrive) - offset_v(0.0)) / slope_share / p[VREF];
    endfunction

    // Wait for the state within the clock limit
    task automatic reach_state(input int state, output bit reached);
        int clocks;
        clocks  = 0;
        reached = state_seen() == state;
        while (!reached && clocks < CONVERSION_CLOCKS) begin
            @(negedge clk);
            clocks++;
            reached = state_seen() == state;
        end
    endtask

    // -----------------------------------------------------------------------
    // Reset in one state, then a normal conversion
    // -----------------------------------------------------------------------
    // Clocks spent in the state before reset; RAMP is reset between the
    // ground and the input crossing
    function automatic int clocks_into(input int state);
        case (state)
            STATE_OFF:    return 10;
            STATE_WAKE:   return 190;
            STATE_RAMP:   return 100;
            STATE_DIVIDE: return 5;
            default:      return 3;
        endcase
    endfunction

    task automatic check_reset_in(input int state, input real after_fraction);
        bit finished, reached;

        begin_case($sformatf("reset in %s", state_name(state)));
        load_corner(TYPICAL);
        prepare(0.3);

        // Into the state; OFF only follows a reset
        if (state == STATE_OFF)
            recover();
        pulse_start();
        if (state == STATE_DONE)
            wait_done(finished);
        reach_state(state, reached);
        repeat (clocks_into(state)) @(negedge clk);

        if (!reached || state_seen() != state) begin
            fail("state not reached");
            recover();
        end else begin
            // Reset off the clock edges
            #(17.0) rst_n = 1'b0;
            #(1.0);
            if (en !== 1'b0 || en_ramp !== 1'b0 || ramp_reset !== 1'b1 || listen !== 1'b0
                || valid !== 1'b0 || busy !== 1'b0 || overflow !== 1'b0 || code !== 8'd0
                || count0 !== 11'd0 || count1 !== 11'd0 || count2 !== 11'd0)
                fail("outputs not at their reset values");
            repeat (3) @(posedge clk);
            #(40.0) rst_n = 1'b1;
            convert_and_judge(after_fraction);
        end
        end_case();
    endtask

    // -----------------------------------------------------------------------
    // Start held high, and a start pulse as valid rises
    // -----------------------------------------------------------------------
    task automatic check_start_held();
        bit          finished, again;
        logic  [7:0] code_held;

        begin_case("start held high");
        load_corner(TYPICAL);
        prepare(0.3);
        @(negedge clk) start = 1'b1;
        wait_done(finished);
        if (!finished) begin
            fail("no result within the clock limit");
            start = 1'b0;
            recover();
        end else begin
            judge();

            // No second conversion while start stays high: start is an edge
            code_held = code;
            again     = 1'b0;
            repeat (HELD_CLOCKS) begin
                @(negedge clk);
                if (busy || !valid || code != code_held) again = 1'b1;
            end
            if (again)
                fail("a second conversion while start stayed high");
            start = 1'b0;
            repeat (4) @(negedge clk);
        end
        end_case();
    endtask

    // The second start rises 1 ns after the clock edge that raises valid;
    // the controller first samples it at the next edge, as it would at any
    // time within that period.
    task automatic check_start_at_valid();
        bit finished, started, rose;
        int clocks;

        begin_case("start pulsed as valid rises");
        load_corner(TYPICAL);
        prepare(0.25);
        pulse_start();
        clocks  = 0;
        started = 1'b0;
        rose    = 1'b0;
        while (!rose && clocks < START_CLOCKS + CONVERSION_CLOCKS) begin
            @(posedge clk);
            #(1.0);
            clocks++;
            if (busy) started = 1'b1;
            rose = started && valid;
        end
        if (!rose) begin
            fail("first conversion: no result within the clock limit");
            recover();
        end else begin
            judge();
            prepare(0.75);
            start = 1'b1;
            @(negedge clk);
            @(negedge clk) start = 1'b0;
            wait_done(finished);
            if (!finished) begin
                fail("second conversion: no result within the clock limit");
                recover();
            end else begin
                judge();
            end
        end
        end_case();
    endtask

    // -----------------------------------------------------------------------
    // Start rules: an edge while busy or in the off time is held for one
    // more conversion, and edges before it begins merge into it
    // -----------------------------------------------------------------------
    int conversions;

    function automatic string plural(input int count, input string word);
        if (count == 1)
            return word;
        return {word, "s"};
    endfunction

    always @(posedge busy) conversions++;

    // No conversion begins within the given clocks
    task automatic expect_quiet(input int clocks);
        int conversions_before;
        conversions_before = conversions;
        repeat (clocks) @(negedge clk);
        if (conversions != conversions_before)
            fail($sformatf("%0d conversions where none was asked for", conversions - conversions_before));
    endtask

    // One conversion to its end, then judged
    task automatic finish_and_judge(input string which);
        bit finished;
        wait_done(finished);
        if (!finished) begin
            fail($sformatf("%s: no result within the clock limit", which));
            recover();
        end else begin
            judge();
        end
    endtask

    // Exactly one conversion since the count given, judged, then none
    task automatic expect_one_conversion(input int conversions_before);
        finish_and_judge("conversion");
        if (conversions - conversions_before != 1)
            fail($sformatf("%0d conversions, 1 expected", conversions - conversions_before));
        expect_quiet(HELD_CLOCKS);
    endtask

    // Edges given in a state of the first conversion: clocks_in clocks
    // into the state, edges of one clock, gap clocks apart
    task automatic check_start_during(input int state, input int clocks_in, input int edges);
        bit reached;
        int clocks, conversions_before;

        begin_case($sformatf("%0d start %s in %s", edges, plural(edges, "edge"),
                             state_name(state)));
        load_corner(TYPICAL);
        prepare(0.4);
        conversions_before = conversions;
        pulse_start();
        clocks = 0;
        while (!busy && clocks < START_CLOCKS) begin
            @(negedge clk);
            clocks++;
        end
        reach_state(state, reached);
        repeat (clocks_in) @(negedge clk);
        if (!reached || state_seen() != state) begin
            fail("state not reached");
            recover();
        end else begin
            for (int i = 0; i < edges; i++) begin
                pulse_start();
                repeat (2) @(negedge clk);
            end
            if (state != STATE_DONE)
                finish_and_judge("first conversion");
            finish_and_judge("held conversion");
            if (conversions - conversions_before != 2)
                fail($sformatf("%0d conversions, 2 expected", conversions - conversions_before));
            expect_quiet(HELD_CLOCKS);
        end
        end_case();
    endtask

    // A start of one clock period rising at a phase after the clock's
    // rising edge, or a start of several clocks, gives one conversion
    task automatic check_start_pulse(input real phase_ns, input int clocks_high);
        int conversions_before;

        begin_case($sformatf("start of %0d %s at %.0f ns after the edge", clocks_high,
                             plural(clocks_high, "clock"), phase_ns));
        load_corner(TYPICAL);
        prepare(0.7);
        conversions_before = conversions;
        @(posedge clk);
        #(phase_ns) start = 1'b1;
        #(clocks_high * CLOCK_NS) start = 1'b0;
        expect_one_conversion(conversions_before);
        end_case();
    endtask

    // A start given clocks_after clocks after rst_n rises, within or after
    // its two clocks of recovery; -1 holds start high through the release
    task automatic check_start_after_reset(input int clocks_after);
        int conversions_before;

        if (clocks_after < 0)
            begin_case("start high through the release of reset");
        else
            begin_case($sformatf("start %0d %s after the release of reset", clocks_after,
                                 plural(clocks_after, "clock")));
        load_corner(TYPICAL);
        prepare(0.2);
        @(negedge clk) rst_n = 1'b0;
        if (clocks_after < 0) start = 1'b1;
        repeat (3) @(negedge clk);
        rst_n  = 1'b1;
        conversions_before = conversions;
        if (clocks_after >= 0) begin
            repeat (clocks_after) @(negedge clk);
            start = 1'b1;
        end
        @(negedge clk) start = 1'b0;
        expect_one_conversion(conversions_before);
        end_case();
    endtask

    // -----------------------------------------------------------------------
    // Cases
    // -----------------------------------------------------------------------
    // Listed misses: none at present. Twelve cases failed under Verilator
    // only ("typical, delay 2 us, at 2%" and random sets 5, 31, 60, 80, 104,
    // 183, 241, 243, 253, 263 and 265) while the model took its comparator
    // delay from a task argument, which Verilator 5.046 reads stale. They
    // stay in the bench and pass since the model writes the delay out.
    real directed [9];

    initial begin
        real uniform, reach, span, fraction;

        directed     = '{0.0, 0.008, 0.04, 0.10, 0.50, 0.90, 0.96, 0.99, 1.10};
        verbose      = $test$plusargs("verbose");
        failures     = 0;
        cases        = 0;
        either_cases = 0;
        conversions  = 0;
        worst_error  = 0.0;
        worst_bound  = 1.0;
        random_state = 32'h2545_f491;
        fraction     = 0.0;
        rst_n        = 1'b0;
        start        = 1'b0;
        for (int corner = 0; corner < CORNERS; corner++)
            read_corner(corner);
        #(3.0 * CLOCK_NS) rst_n = 1'b1;

        // Directed fractions at the three corners
        for (int corner = 0; corner < CORNERS; corner++) begin
            load_corner(corner);
            for (int i = 0; i < 9; i++)
                check_conversion($sformatf("%s at %.1f%%", corner_name(corner), 100.0 * directed[i]),
                                 directed[i]);
        end

        // Comparator still high after a mux step: input on either side of
        // the ground crossing's reach, and the reference passed by the input
        for (int corner = 0; corner < CORNERS; corner++) begin
            load_corner(corner);
            reach = ground_reach();
            check_conversion($sformatf("%s input at half the ground reach", corner_name(corner)),
                             0.5 * reach);
            check_conversion($sformatf("%s input at twice the ground reach", corner_name(corner)),
                             2.0 * reach);
            reference_reach(reach);
            check_conversion($sformatf("%s reference passed by the input", corner_name(corner)),
                             0.5 * (reach + 1.0));
            check_conversion($sformatf("%s at 100%%", corner_name(corner)), 1.0);
        end

        // Comparator delay of 2 us: an input of 2% lies within its reach
        load_corner(TYPICAL);
        p[DELAY_GROUND]    = 2000.0;
        p[DELAY_REFERENCE] = 2000.0;
        check_conversion("typical, delay 2 us, at 2%", 0.02);

        // No reference crossing: the ramp settles at I / G, 90% of the reference
        load_corner(TYPICAL);
        p[CONDUCTANCE] = p[CURRENT] / (0.9 * p[VREF]);
        check_conversion("ramp settling below the reference, at 50%", 0.5);
        check_conversion("ramp settling below the reference, at 90%", 0.9);

        // Step sequence ending a quarter clock either side of the overflow
        // count, which the controller first sees 698.5 clocks after release
        load_corner(TYPICAL);
        current_for_end(0.5, 698.25 * CLOCK_NS, reach);
        p[CURRENT] = reach;
        check_conversion("slow ramp ending a quarter clock before the overflow count", 0.5);
        load_corner(TYPICAL);
        current_for_end(0.5, 698.75 * CLOCK_NS, reach);
        p[CURRENT] = reach;
        check_conversion("slow ramp ending a quarter clock after the overflow count", 0.5);

        // Low reference: a span under and over 128 half periods
        load_corner(TYPICAL);
        p[VREF] = 0.05;
        check_span("reference at 0.05 V, span under 128 half periods", 1'b1, 0.5);
        p[VREF] = 0.08;
        check_span("reference at 0.08 V, span over 128 half periods", 1'b0, 0.5);

        // Spans of 240 and 600 counts, beyond the specification's range at both ends
        for (int corner = 0; corner < CORNERS; corner++) begin
            for (int k = 0; k < 2; k++) begin
                span = (k == 1) ? 1200.0 : 480.0;
                load_corner(corner);
                current_for_span(span, reach);
                p[CURRENT] = reach;
                for (int j = 0; j < 2; j++) begin
                    fraction = (j == 1) ? 0.9 : 0.1;
                    check_span($sformatf("%s, span of %0.0f half periods, at %0.0f%%",
                                         corner_name(corner), span, 100.0 * fraction),
                               1'b0, fraction);
                end
            end
        end

        // Comparator high at release, and a ground step within half a clock
        // of release: count0 under 4 half periods, overflow. At 100 ns the
        // stamp is 4 half periods and the code stands.
        load_corner(TYPICAL);
        p[OFFSET_GROUND] = -5.0;
        check_conversion("comparator high at release, offset at ground -5 mV", 0.5);
        load_corner(TYPICAL);
        p[OFFSET_GROUND] = 0.01;
        p[DELAY_GROUND]  = 20.0;
        check_conversion("ground step 20 ns after release", 0.5);
        load_corner(TYPICAL);
        p[OFFSET_GROUND] = 0.01;
        p[DELAY_GROUND]  = 100.0;
        check_conversion("ground step 100 ns after release", 0.5);

        // Start
        check_start_held();
        check_start_at_valid();
        check_start_during(STATE_WAKE,   20,  1);
        check_start_during(STATE_RAMP,   100, 1);
        check_start_during(STATE_DIVIDE, 2,   1);
        check_start_during(STATE_DONE,   5,   1);
        check_start_during(STATE_WAKE,   20,  3);
        check_start_during(STATE_RAMP,   50,  2);
        for (int i = 0; i < 5; i++)
            check_start_pulse(1.0 + 30.5 * i, 1);
        check_start_pulse(40.0, 10);
        check_start_after_reset(0);
        check_start_after_reset(1);
        check_start_after_reset(2);
        check_start_after_reset(-1);

        // Reset in each state
        check_reset_in(STATE_OFF,    0.6);
        check_reset_in(STATE_WAKE,   0.6);
        check_reset_in(STATE_RAMP,   0.6);
        check_reset_in(STATE_DIVIDE, 0.6);
        check_reset_in(STATE_DONE,   0.6);

        // Random fractions at the three corners
        for (int corner = 0; corner < CORNERS; corner++) begin
            load_corner(corner);
            for (int i = 0; i < CORNER_CASES; i++) begin
                draw_uniform(uniform);
                check_conversion($sformatf("%s random %0d", corner_name(corner), i), 1.05 * uniform);
            end
        end

        // Random fractions on random parameter sets between the corners
        for (int i = 0; i < RANDOM_CASES; i++) begin
            draw_parameters();
            draw_uniform(uniform);
            check_conversion($sformatf("random set %0d", i), 1.05 * uniform);
        end

        $display("cases %0d, of which %0d next to the overflow or span limit", cases, either_cases);
        $display("largest error %.3f LSB, against its bound of %.3f LSB", worst_error, worst_bound);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
