// Model runner
`timescale 1ns / 1ps

module model_run;

    localparam real STEP_NS = 50.0;
    localparam real CLOCK_PERIOD_NS = 10000.0;
    localparam real FIRST_RISE_NS = 7000.0;
    localparam real RELEASE_NS = 12000.0;
    localparam real HOLD_DELAY_NS = 3000.0;
    localparam real PI = 3.14159265358979323846;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real v_in = 0.0;

    real gm, vrange, c_ca, c_cb, c_oa_a, c_oa_b, c_ob_a, c_ob_b, c_f, c_in, c_gm, a0;
    real offset, comparator_offset, dac_bit0, dac_bit1, dac_bit2, dac_bit3, dac_bit4, dac_half;
    real amp1, freq1, amp2, freq2, tone_start, stop;
    string out_path;

    real v_out;
    logic valid, cal_done, comp, half;
    logic [4:0] trim;

    int out_file;
    int clock_edges = 0;
    int cal_done_cycles = -1;

    rapsic_model #(.STEP_NS(STEP_NS)) channel (
        .clk              (clk),
        .rst_n            (rst_n),
        .v_in             (v_in),
        .gm               (gm),
        .vrange           (vrange),
        .c_ca             (c_ca),
        .c_cb             (c_cb),
        .c_oa_a           (c_oa_a),
        .c_oa_b           (c_oa_b),
        .c_ob_a           (c_ob_a),
        .c_ob_b           (c_ob_b),
        .c_f              (c_f),
        .c_in             (c_in),
        .c_gm             (c_gm),
        .a0               (a0),
        .offset           (offset),
        .comparator_offset(comparator_offset),
        .dac_bit0         (dac_bit0),
        .dac_bit1         (dac_bit1),
        .dac_bit2         (dac_bit2),
        .dac_bit3         (dac_bit3),
        .dac_bit4         (dac_bit4),
        .dac_half         (dac_half),
        .v_out            (v_out),
        .valid            (valid),
        .cal_done         (cal_done),
        .comp             (comp),
        .trim             (trim),
        .half             (half)
    );

    // Read one plusarg as a number
    function automatic real number(input string name);
        string text, rest;
        real value;

        if (!$value$plusargs({name, "=%s"}, text))
            $fatal(1, "model_run: +%s is missing", name);
        if ($sscanf(text, "%f%s", value, rest) != 1)
            $fatal(1, "model_run: +%s=%s is not a number", name, text);
        return value;
    endfunction

    function automatic real positive(input string name);
        real value = number(name);

        if (!(value > 0.0))
            $fatal(1, "model_run: +%s must be positive, got %g", name, value);
        return value;
    endfunction

    function automatic real not_negative(input string name);
        real value = number(name);

        if (!(value >= 0.0))
            $fatal(1, "model_run: +%s must not be negative, got %g", name, value);
        return value;
    endfunction

    // Sum the two tones at a time in seconds
    function automatic real tones(input real time_s);
        if (time_s < tone_start)
            return 0.0;
        return amp1 * $sin(2.0 * PI * freq1 * (time_s - tone_start))
             + amp2 * $sin(2.0 * PI * freq2 * (time_s - tone_start));
    endfunction

    // Take every setting before the first step
    initial begin
        gm = positive("gm");
        vrange = positive("vrange");
        c_ca = positive("c_ca");
        c_cb = positive("c_cb");
        c_oa_a = positive("c_oa_a");
        c_oa_b = positive("c_oa_b");
        c_ob_a = positive("c_ob_a");
        c_ob_b = positive("c_ob_b");
        c_f = positive("c_f");
        c_in = not_negative("c_in");
        c_gm = not_negative("c_gm");
        a0 = positive("a0");
        offset = number("offset");
        comparator_offset = number("comparator_offset");
        dac_bit0 = number("dac_bit0");
        dac_bit1 = number("dac_bit1");
        dac_bit2 = number("dac_bit2");
        dac_bit3 = number("dac_bit3");
        dac_bit4 = number("dac_bit4");
        dac_half = number("dac_half");
        amp1 = number("amp1");
        freq1 = not_negative("freq1");
        amp2 = number("amp2");
        freq2 = not_negative("freq2");
        tone_start = not_negative("tone_start");
        stop = positive("stop");
        if (!$value$plusargs("out=%s", out_path) || out_path == "")
            $fatal(1, "model_run: +out is missing");
        out_file = $fopen(out_path, "w");
        if (out_file == 0)
            $fatal(1, "model_run: cannot write %s", out_path);
    end

    // Drive the input in model steps
    // Each value holds for one step and is the tones' value at the step's middle, where the
    // model samples it, so the model integrates by the midpoint rule.
    always begin
        v_in = tones(($realtime + STEP_NS / 2) * 1e-9);
        #(STEP_NS);
    end

    // Run the clock and release the reset
    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(CLOCK_PERIOD_NS / 2);
            clk = 1'b0;
            #(CLOCK_PERIOD_NS / 2);
        end
    end

    initial #(RELEASE_NS) rst_n = 1'b1;

    // Count clock edges to the end of calibration
    always @(posedge clk)
        if (rst_n) clock_edges++;

    always @(posedge cal_done)
        if (cal_done_cycles < 0) cal_done_cycles = clock_edges;

    // Write each held sample
    always @(posedge valid) begin
        #(HOLD_DELAY_NS);
        $fdisplay(out_file, "%.9e %.9e %0d %0d %0d", $realtime * 1e-9, v_out, cal_done, trim, half);
    end

    // Finish with the calibration figures
    initial begin
        #0;
        #(stop * 1e9);
        $fclose(out_file);
        if (cal_done_cycles < 0)
            $fatal(1, "model_run: cal_done never rose before +stop=%g", stop);
        $display("cal_done_cycles = %0d", cal_done_cycles);
        $display("trim = %0d", trim);
        $display("half = %0d", half);
        $finish(0);
    end

endmodule
