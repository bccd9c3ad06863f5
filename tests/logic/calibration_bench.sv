// Calibration testbench on the channel model
`timescale 1ns / 1ps

module calibration_bench;

    localparam real STEP_NS = 50.0;
    localparam real PERIOD_NS = 10000.0;
    localparam real FIRST_RISE_NS = 7000.0;
    localparam real PI = 3.14159265358979323846;
    localparam real TONE = 0.04;

    // Search schedule, in windows and in cycles from the reset release
    localparam int RELEASE_STAGES = 2;
    localparam int WAIT_WINDOWS = 22;
    localparam int WINDOWS_PER_BIT = 4;
    localparam int DONE_WINDOW = 42;
    localparam int DONE_CYCLES = RELEASE_STAGES + DONE_WINDOW;
    localparam int CYCLE_LIMIT = 64;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    real v_in = 0.0;

    real offset = 0.0;
    real threshold = 0.0;
    real dac_bit [5];
    real dac_half = -1.55e-3;

    real v_out;
    logic valid, cal_done, comp, half;
    logic [4:0] trim;

    int edges = 0;
    int done_edges = -1;
    int checks = 0;
    int failures = 0;
    int bad_changes = 0;
    int late_strobes = 0;
    int open_strobes = 0;

    rapsic_model #(.STEP_NS(STEP_NS)) channel (
        .clk              (clk),
        .rst_n            (rst_n),
        .v_in             (v_in),
        .gm               (1.5e-6),
        .vrange           (0.3),
        .c_ca             (7.5e-12),
        .c_cb             (7.5e-12),
        .c_oa_a           (3.75e-12),
        .c_oa_b           (3.75e-12),
        .c_ob_a           (3.75e-12),
        .c_ob_b           (3.75e-12),
        .c_f              (7.5e-12),
        .c_in             (1e-12),
        .c_gm             (0.3e-12),
        .a0               (3000.0),
        .offset           (offset),
        .comparator_offset(threshold),
        .dac_bit0         (dac_bit[0]),
        .dac_bit1         (dac_bit[1]),
        .dac_bit2         (dac_bit[2]),
        .dac_bit3         (dac_bit[3]),
        .dac_bit4         (dac_bit[4]),
        .dac_half         (dac_half),
        .v_out            (v_out),
        .valid            (valid),
        .cal_done         (cal_done),
        .comp             (comp),
        .trim             (trim),
        .half             (half)
    );

    // Run the clock on the model's step grid
    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Keep a tone on the pins
    // The search must never see it, because the input stays open until cal_done rises.
    always begin
        v_in = TONE * $sin(2.0 * PI * 1e3 * ($realtime + STEP_NS / 2) * 1e-9);
        #(STEP_NS);
    end

    // Count cycles from the reset release
    always @(posedge clk)
        if (rst_n) edges++;

    always @(posedge cal_done)
        if (rst_n && done_edges < 0) done_edges = edges;

    // Watch that trim moves only at the decisions
    // The search decides at the falling edge of windows 22, 26, 30, 34 and 38.
    function automatic bit decision_window(input int window);
        return window >= WAIT_WINDOWS && window < WAIT_WINDOWS + 5 * WINDOWS_PER_BIT
            && (window - WAIT_WINDOWS) % WINDOWS_PER_BIT == 0;
    endfunction

    always @(trim or half)
        if (rst_n && (clk !== 1'b0 || !decision_window(edges - RELEASE_STAGES))) begin
            bad_changes++;
            $display("FAIL: trim %b half %b changed at %0t ns in window %0d, clock %b",
                     trim, half, $realtime, edges - RELEASE_STAGES, clk);
        end

    // Watch the strobes and the input short
    always @(posedge channel.r_stb)
        if (rst_n && cal_done) begin
            late_strobes++;
            $display("FAIL: comparator strobe at %0t ns after cal_done", $realtime);
        end else if (channel.r_cal !== 1'b1) begin
            open_strobes++;
            $display("FAIL: comparator strobe at %0t ns with the input connected", $realtime);
        end

    // Sum the DAC's output relative to the reset code, half unit on
    function automatic real dac_output(input int code);
        real sum = -dac_bit[4];

        for (int k = 0; k < 5; k++)
            if (code & (1 << k)) sum += dac_bit[k];
        return sum;
    endfunction

    // Work out the search on this DAC
    // From the top bit down, a bit stays when the output with it set and every lower bit clear is
    // not above the comparator's trip point. The closest trial to the trip point is returned too,
    // so a case that sits on a decision is reported rather than left to rounding.
    task automatic expect_search(output int code, output real margin);
        code = 0;
        margin = 1.0;
        for (int k = 4; k >= 0; k--) begin
            real trial = offset + dac_output(code | (1 << k)) - threshold;

            if ((trial < 0.0 ? -trial : trial) < margin) margin = trial < 0.0 ? -trial : trial;
            if (trial <= 0.0) code |= 1 << k;
        end
    endtask

    task automatic report(input string text);
        failures++;
        $display("FAIL: %s", text);
    endtask

    // Hold the logic in reset and set the case
    task automatic reset_with(input real new_offset, input real new_threshold, input int weights, input real new_half);
        rst_n = 1'b0;
        offset = new_offset;
        threshold = new_threshold;
        dac_half = new_half;
        for (int k = 0; k < 5; k++)
            case (weights)
                1: dac_bit[k] = 3.05e-3 * (1 << k) * (1.0 + 0.004 * k);
                2: dac_bit[k] = k == 4 ? 44.0e-3 : 3.2e-3 * (1 << k);
                3: dac_bit[k] = 3.3e-3 * (1 << k) * (1.0 - 0.003 * k);
                default: dac_bit[k] = 3.1e-3 * (1 << k);
            endcase
    endtask

    // Release the reset at a given point of the clock period
    task automatic release_at(input real phase_ns);
        @(posedge clk);
        #(phase_ns);
        edges = 0;
        done_edges = -1;
        rst_n = 1'b1;
    endtask

    // Check the reset state while rst_n is held low
    task automatic check_reset_state(input string label);
        if (cal_done !== 1'b0 || trim !== 5'b10000 || half !== 1'b1 || channel.r_cal !== 1'b1)
            report($sformatf("%s: in reset cal_done %b trim %b half %b r_cal %b", label, cal_done, trim, half, channel.r_cal));
    endtask

    // Wait for the end of the search and check it
    task automatic finish_and_check(input string label);
        real margin;
        int code;
        int earlier;

        earlier = failures + bad_changes + late_strobes + open_strobes;
        expect_search(code, margin);
        wait (cal_done === 1'b1 || edges > CYCLE_LIMIT);
        repeat (3) @(posedge clk);
        checks++;
        if (margin < 1e-6)
            report($sformatf("%s: a trial lies %.3g V from the trip point", label, margin));
        if (done_edges < 0)
            report($sformatf("%s: cal_done not raised within %0d cycles", label, CYCLE_LIMIT));
        else if (done_edges != DONE_CYCLES || done_edges > CYCLE_LIMIT)
            report($sformatf("%s: cal_done after %0d cycles, expected %0d", label, done_edges, DONE_CYCLES));
        if (trim !== code || half !== 1'b0)
            report($sformatf("%s: trim %0d half %b, expected %0d half 0", label, trim, half, code));
        if (channel.r_cal !== 1'b0)
            report($sformatf("%s: input still open after cal_done", label));
        failures += bad_changes + late_strobes + open_strobes;
        bad_changes = 0;
        late_strobes = 0;
        open_strobes = 0;
        $display("calibration %0d %s: offset %+.2f mV, trip %+.2f mV, trim %0d (expected %0d), %0d cycles, %0s",
                 checks, label, offset * 1e3, threshold * 1e3, trim, code, done_edges,
                 failures == earlier ? "ok" : "failed");
    endtask

    // Run one whole calibration
    task automatic calibrate(input string label, input real new_offset, input real new_threshold,
                             input int weights, input real new_half, input real phase_ns);
        reset_with(new_offset, new_threshold, weights, new_half);
        repeat (2) @(posedge clk);
        check_reset_state(label);
        release_at(phase_ns);
        finish_and_check(label);
    endtask

    // Cut a search by a reset and restart it on another offset
    task automatic interrupt(input string label, input int window, input real phase_ns, input real first_offset,
                             input real second_offset, input real new_threshold);
        reset_with(first_offset, new_threshold, 0, -1.55e-3);
        repeat (2) @(posedge clk);
        release_at(2500.0);
        wait (edges == RELEASE_STAGES + window);
        #(phase_ns);
        $display("%s: reset asserted with trim %b half %b cal_done %b", label, trim, half, cal_done);
        reset_with(second_offset, new_threshold, 0, -1.55e-3);
        #(1000.0);
        check_reset_state(label);
        repeat (2) @(posedge clk);
        check_reset_state(label);
        release_at(6100.0);
        finish_and_check(label);
    endtask

    real trip [6];
    real half_weight [4];
    real phase [5];

    initial begin
        trip = '{1.3e-3, -2.3e-3, 0.4e-3, -0.9e-3, 2.6e-3, -0.2e-3};
        half_weight = '{-1.55e-3, -1.50e-3, -1.62e-3, -1.40e-3};
        phase = '{5000.0, 2350.0, 7650.0, 9950.0, 50.0};

        // Sweep the trim range and past both ends
        for (int i = 0; i <= 40; i++)
            calibrate($sformatf("sweep %0d", i), -51.7e-3 + i * 2.591e-3, trip[i % 6], i % 4, half_weight[i % 4], phase[i % 5]);
        calibrate("low end", -48.3e-3, 0.4e-3, 0, -1.55e-3, 5000.0);
        calibrate("high end", 48.3e-3, -0.9e-3, 0, -1.55e-3, 5000.0);
        calibrate("below range", -60.0e-3, 1.3e-3, 1, -1.50e-3, 2350.0);
        calibrate("above range", 60.0e-3, -2.3e-3, 3, -1.62e-3, 7650.0);

        // Cut searches by a reset
        interrupt("reset in window 30", 30, 7000.0, 30.1e-3, -17.8e-3, 1.3e-3);
        interrupt("reset in window 37", 37, 2000.0, -40.2e-3, 12.6e-3, -2.3e-3);
        interrupt("reset in window 41", 41, 9000.0, 5.4e-3, -5.4e-3, 0.4e-3);
        interrupt("reset after cal_done", 44, 3000.0, -22.2e-3, 36.9e-3, -0.9e-3);

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
