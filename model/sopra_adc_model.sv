// ---------------------------------------------------------------------------
// sopra_adc_model.sv  -  real-number model of the SOPRA analog macro
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

// Parameter file: one "name value" pair a line, in the units of the name;
// text after # is a comment. Every name below must be there exactly once, and
// any other word, a missing value or a value out of range stops the run.
//
//   vref_v                final reference voltage
//   vref_tau_us           reference start-up time constant from enable
//   ramp_current_na       ramp current into 0 V
//   ramp_conductance_ns   ramp output conductance, the ramp's bow, either sign
//   ramp_capacitance_pf   ramp capacitance with the comparator on it
//   ramp_start_mv         ramp just after release, reset charge included
//   offset_ground_mv      comparator offset, mux at ground
//   offset_reference_mv   comparator offset, mux at vref
//   delay_ground_ns       threshold to output edge, mux at ground
//   delay_reference_ns    threshold to output edge, mux at vref
//   fall_delay_ns         mux step to output fall
//   step_delay_ns         output edge to the next mux level
//
// The file is named by +parameters=FILE.

module sopra_adc_model (
    input  real  vdda,
    input  real  vddd,
    input  real  vss,
    input  real  vin,
    input  logic en_in,
    input  logic en_ramp_in,
    input  logic ramp_reset_in,
    input  logic listen_in,
    output logic comp_out,
    output logic step0_out,
    output logic step1_out,
    output real  vref
);

    localparam int PARAMETERS = 12;
    localparam real POWERED_V = 0.9;
    localparam real TICK_NS   = 100.0;

    // Parameters
    real vref_v, vref_tau_us;
    real ramp_current_na, ramp_conductance_ns, ramp_capacitance_pf, ramp_start_mv;
    real offset_ground_mv, offset_reference_mv;
    real delay_ground_ns, delay_reference_ns, fall_delay_ns, step_delay_ns, step_wait_ns;
    logic ready;

    function automatic string parameter_name(input int index);
        case (index)
            0 :      return "vref_v";
            1 :      return "vref_tau_us";
            2 :      return "ramp_current_na";
            3 :      return "ramp_conductance_ns";
            4 :      return "ramp_capacitance_pf";
            5 :      return "ramp_start_mv";
            6 :      return "offset_ground_mv";
            7 :      return "offset_reference_mv";
            8 :      return "delay_ground_ns";
            9 :      return "delay_reference_ns";
            10:      return "fall_delay_ns";
            11:      return "step_delay_ns";
            default: return "";
        endcase
    endfunction

    function automatic int parameter_index(input string name);
        for (int i = 0; i < PARAMETERS; i++)
            if (name == parameter_name(i))
                return i;
        return -1;
    endfunction

    // A decimal number, with an optional sign and exponent
    function automatic bit is_number(input string word);
        int digits, points, i;
        digits = 0;
        points = 0;
        i      = 0;
        if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
        while (i < word.len() && ((word[i] >= "0" && word[i] <= "9") || word[i] == ".")) begin
            if (word[i] == ".")
                points++;
            else
                digits++;
            i++;
        end
        if (digits == 0 || points > 1)
            return 0;
        if (i < word.len() && (word[i] == "e" || word[i] == "E")) begin
            i++;
            if (i < word.len() && (word[i] == "+" || word[i] == "-")) i++;
            digits = 0;
            while (i < word.len() && word[i] >= "0" && word[i] <= "9") begin
                digits++;
                i++;
            end
            if (digits == 0)
                return 0;
        end
        return i == word.len();
    endfunction

    // One parameter file into file_values; benches read corner files with it
    real file_values [PARAMETERS];

    task automatic read_file(input string file_name);
        string line, name, word;
        int    file, index, line_number, words;
        byte   character;
        bit    blank;
        real   value;
        bit    seen [PARAMETERS];

        file = $fopen(file_name, "r");
        if (file == 0)
            $fatal(1, "sopra_adc_model: cannot open %s", file_name);

        for (int i = 0; i < PARAMETERS; i++) seen[i] = 0;
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            for (int i = 0; i < line.len(); i++)
                if (line[i] == "#") begin
                    if (i == 0)
                        line = "";
                    else
                        line = line.substr(0, i - 1);
                    break;
                end
            // Words counted in place: Icarus and Verilator return different
            // counts from a $sscanf that runs short. Blanks are given by
            // code, since Icarus reads "\r" as a plain r.
            words = 0;
            blank = 1'b1;
            for (int i = 0; i < line.len(); i++) begin
                character = line[i];
                if (character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13) begin
                    blank = 1'b1;
                end else begin
                    if (blank)
                        words++;
                    blank = 1'b0;
                end
            end
            if (words == 0)
                continue;
            if (words != 2 || $sscanf(line, "%s %s", name, word) != 2 || !is_number(word))
                $fatal(1, "sopra_adc_model: %s line %0d is not \"name value\"", file_name, line_number);
            void'($sscanf(word, "%f", value));
            index = parameter_index(name);
            if (index < 0)
                $fatal(1, "sopra_adc_model: %s line %0d: unknown name %s", file_name, line_number, name);
            if (seen[index])
                $fatal(1, "sopra_adc_model: %s line %0d: %s given twice", file_name, line_number, name);
            seen[index]        = 1;
            file_values[index] = value;
        end
        $fclose(file);
        for (int i = 0; i < PARAMETERS; i++)
            if (!seen[i])
                $fatal(1, "sopra_adc_model: %s misses %s", file_name, parameter_name(i));
    endtask

    task automatic read_parameters();
        string file_name;

        if (!$value$plusargs("parameters=%s", file_name))
            $fatal(1, "sopra_adc_model: no +parameters=FILE");
        read_file(file_name);

        vref_v               = file_values[0];
        vref_tau_us          = file_values[1];
        ramp_current_na      = file_values[2];
        ramp_conductance_ns  = file_values[3];
        ramp_capacitance_pf  = file_values[4];
        ramp_start_mv        = file_values[5];
        offset_ground_mv     = file_values[6];
        offset_reference_mv  = file_values[7];
        delay_ground_ns      = file_values[8];
        delay_reference_ns   = file_values[9];
        fall_delay_ns        = file_values[10];
        step_delay_ns        = file_values[11];

        // ranges that keep the equations defined
        if (vref_v <= 0.0 || vref_tau_us <= 0.0 || ramp_current_na < 0.0
            || ramp_capacitance_pf <= 0.0
            || delay_ground_ns < 0.0 || delay_reference_ns < 0.0
            || fall_delay_ns < 0.0 || step_delay_ns < -1.0)
            $fatal(1, "sopra_adc_model: %s has a value out of range", file_name);

        // A slow comparator edge can move the mux up to a fraction of a ns before
        // the buffered output reaches mid-rail; the model steps at its edge then.
        step_wait_ns = (step_delay_ns > 0.0) ? step_delay_ns : 0.0;
    endtask

    // -----------------------------------------------------------------------
    // Reference: first-order start-up from enable
    // -----------------------------------------------------------------------
    logic powered, enabled;
    real  enable_time;

    assign powered = (vdda - vss) > POWERED_V && (vddd - vss) > POWERED_V;

    function automatic real reference_at(input real now);
        if (!enabled || !ready)
            return 0.0;
        return vref_v * (1.0 - $exp(-(now - enable_time) / (vref_tau_us * 1.0e3)));
    endfunction

    always @(en_in or powered) begin
        if (powered && en_in === 1'b1 && !enabled) begin
            enabled     = 1'b1;
            enable_time = $realtime;
        end else if (!(powered && en_in === 1'b1)) begin
            enabled = 1'b0;
        end
    end

    initial begin
        enabled = 1'b0;
        vref    = 0.0;
        forever begin
            #(TICK_NS);
            vref = reference_at($realtime);
        end
    end

    always @(enabled) vref = reference_at($realtime);

    // -----------------------------------------------------------------------
    // Ramp: C dv/dt = I - G v from the release level
    // -----------------------------------------------------------------------
    // With I in nA, G in nS and C in pF, C/I and C/G are in ms. A bow below
    // 1e-6 of the travel is summed as a series, since I/G is then too large.
    localparam real MS_NS  = 1.0e6;
    localparam real SERIES = 1.0e-6;

    logic running;
    real  release_time;

    // 1 - exp(-x), and ln(1 + y) / y
    function automatic real rise_of(input real x);
        if (x < SERIES && x > -SERIES)
            return x - x * x / 2.0;
        return 1.0 - $exp(-x);
    endfunction

    function automatic real log_ratio(input real y);
        if (y < SERIES && y > -SERIES)
            return 1.0 - y / 2.0;
        return $ln(1.0 + y) / y;
    endfunction

    function automatic real ramp_at(input real now);
        real start, elapsed, x;
        if (!running)
            return 0.0;
        start   = ramp_start_mv * 1.0e-3;
        elapsed = (now - release_time) / MS_NS;
        x       = ramp_conductance_ns * elapsed / ramp_capacitance_pf;
        if (x < SERIES && x > -SERIES)
            return start + (ramp_current_na - ramp_conductance_ns * start) * elapsed
                           / ramp_capacitance_pf * (1.0 - x / 2.0);
        return start + (ramp_current_na / ramp_conductance_ns - start) * rise_of(x);
    endfunction

    // Time after release at which the ramp reaches level; negative for never
    function automatic real ramp_time_to(input real level);
        real start, drive, y;
        start = ramp_start_mv * 1.0e-3;
        if (level <= start)
            return 0.0;
        drive = ramp_current_na - ramp_conductance_ns * level;
        if (drive <= 0.0)
            return -1.0;
        y = ramp_conductance_ns * (level - start) / drive;
        return MS_NS * ramp_capacitance_pf * (level - start) / drive * log_ratio(y);
    endfunction

    // Comparator edge after release for a level on the mux: the ramp passes
    // the level and its offset, then the delay; negative for never
    function automatic real crossing_ns(input real level);
        real reach;
        reach = ramp_time_to(level + offset_at(level));
        if (reach < 0.0)
            return -1.0;
        return reach + delay_at(level);
    endfunction

    // -----------------------------------------------------------------------
    // Mux and step register
    // -----------------------------------------------------------------------
    // Johnson positions 00 ground, 01 input, 11 reference, 10 none; the mux
    // holds its last level in position 10.
    logic [1:0] state, position;
    logic       step_clock;
    real        mux_level;

    assign step_clock = comp_out & listen_in;

    always @(posedge step_clock or posedge ramp_reset_in) begin
        if (ramp_reset_in)
            state <= 2'b00;
        else
            state <= {state[0], ~state[1]};
    end

    always @(state) position <= #(step_wait_ns) state;

    assign step1_out = position[1];
    assign step0_out = position[0];

    function automatic real level_of(input logic [1:0] select, input real held);
        case (select)
            2'b00:   return 0.0;
            2'b01:   return vin - vss;
            2'b11:   return reference_at($realtime);
            default: return held;
        endcase
    endfunction

    // -----------------------------------------------------------------------
    // Comparator: offset and delay linear in the mux level
    // -----------------------------------------------------------------------
    logic on, decision;
    int   generation, crossing;

    function automatic real offset_at(input real level);
        real share;
        share = level / vref_v;
        return 1.0e-3 * (offset_ground_mv + (offset_reference_mv - offset_ground_mv) * share);
    endfunction

    function automatic real delay_at(input real level);
        real share;
        share = level / vref_v;
        return delay_ground_ns + (delay_reference_ns - delay_ground_ns) * share;
    endfunction

    assign on = powered && en_ramp_in === 1'b1;

    // Decide at every change of ramp, level or enable, and book the next
    // threshold crossing; a booking is void once anything changes again.
    task automatic evaluate();
        real now, threshold, crossing_time;
        if (!ready)
            return;
        now        = $realtime;
        generation = generation + 1;
        mux_level  = level_of(position, mux_level);
        threshold  = mux_level + offset_at(mux_level);
        // The comparator is on from en_ramp and sees the held ramp at 0 V: a
        // threshold below ground keeps it high through the release.
        if (!on) begin
            set_decision(1'b0);
        end else if (ramp_at(now) >= threshold) begin
            set_decision(1'b1);
        end else begin
            set_decision(1'b0);
            crossing_time = ramp_time_to(threshold);
            if (running && crossing_time >= 0.0)
                crossing <= #(release_time + crossing_time - now) generation;
        end
    endtask

    // Output edges follow the decision by the comparator's delay: the level's
    // delay for a rise, the fall delay for a fall. Each edge carries its number,
    // and an edge that arrives after a later one is dropped, so the output
    // ends at the last decision even when a fall overtakes a slower rise.
    // The delay is written out in the assignment because Verilator 5.046
    // takes a task argument's delay from the call before.
    int requests, applied, request;

    task automatic set_decision(input logic value);
        if (decision !== value) begin
            decision = value;
            requests = requests + 1;
            request <= #(value ? delay_at(mux_level) : fall_delay_ns) 2 * requests + int'(value);
        end
    endtask

    always @(request) begin
        if (request / 2 > applied) begin
            applied  = request / 2;
            comp_out = request[0];
        end
    end

    // Under Verilator this block also runs at time 0, before any booking
    always @(crossing) begin
        if (ready && on && running && crossing == generation)
            set_decision(1'b1);
    end

    // ramp release and reset
    always @(en_ramp_in or ramp_reset_in or powered) begin
        if (on && ramp_reset_in === 1'b0) begin
            if (!running) begin
                running      = 1'b1;
                release_time = $realtime;
            end
        end else begin
            running = 1'b0;
        end
        evaluate();
    end

    always @(position or vin or enabled or ready) evaluate();

    initial begin
        ready      = 1'b0;
        running    = 1'b0;
        decision   = 1'b0;
        comp_out   = 1'b0;
        generation = 0;
        requests   = 0;
        applied    = 0;
        state      = 2'b00;
        position   = 2'b00;
        mux_level  = 0.0;
        read_parameters();
        ready = 1'b1;
    end

endmodule
