// Reset test of the logic
`timescale 1ns / 1ps

module reset_test;

    localparam real PERIOD_NS = 10000.0;
    localparam int WATCH_CYCLES = 50;
    localparam int SCRAMBLES = 24;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp = 1'b0;
    bit clock_on = 1'b0;
    int seed = 7;

    logic [19:0] outputs;
    int unknown_bits = 0;
    int check_points = 0;
    int scenario_unknown = 0;
    int scenario_points = 0;

    rapsic_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .comp    (comp),
        .r_int_oa(outputs[0]),
        .r_int_ca(outputs[1]),
        .r_int_ob(outputs[2]),
        .r_int_cb(outputs[3]),
        .r_rd_a  (outputs[4]),
        .r_rd_b  (outputs[5]),
        .r_rs_a  (outputs[6]),
        .r_rs_b  (outputs[7]),
        .r_cfr   (outputs[8]),
        .r_cm    (outputs[9]),
        .r_cal   (outputs[10]),
        .r_stb   (outputs[11]),
        .r_trim  (outputs[16:12]),
        .r_half  (outputs[17]),
        .valid   (outputs[18]),
        .cal_done(outputs[19])
    );

    // Run a clock that can stop at either level
    always begin
        wait (clock_on);
        #(PERIOD_NS / 2) if (clock_on) clk = ~clk;
    end

    // Draw comparator decisions from a fixed seed
    always @(posedge outputs[11])
        comp = $random(seed) % 2;

    // Count unknown output bits at one check point
    task automatic check(input string where);
        int count = 0;

        for (int k = 0; k < $bits(outputs); k++)
            if ($isunknown(outputs[k])) count++;
        check_points++;
        scenario_points++;
        unknown_bits += count;
        scenario_unknown += count;
        if (count != 0)
            $display("unknown: %0d output bits at %0t ns, %s: %b", count, $realtime, where, outputs);
    endtask

    task automatic start_scenario();
        scenario_unknown = 0;
        scenario_points = 0;
    endtask

    task automatic end_scenario(input string name);
        $display("%s: %0d check points, %0d unknown output bits", name, scenario_points, scenario_unknown);
    endtask

    // Check at every half period through a whole calibration
    task automatic watch(input string where);
        repeat (2 * WATCH_CYCLES) begin
            #(PERIOD_NS / 2 - 100.0);
            check(where);
            #(100.0);
        end
    endtask

    // Hold reset, check, release and follow the restart
    // With the clock stopped, the outputs are checked before and after the release, then the
    // clock starts again from the level where it stopped.
    task automatic reset_and_release(input string name, input bit clocked);
        rst_n = 1'b0;
        #(1000.0);
        check({name, ", reset held"});
        if (clocked) begin
            repeat (3) @(posedge clk);
            #(1000.0);
            check({name, ", reset held over clock edges"});
        end else begin
            #(2 * PERIOD_NS);
            check({name, ", reset held, clock stopped"});
        end
        rst_n = 1'b1;
        #(1000.0);
        check({name, ", just released"});
        if (!clocked) begin
            #(2 * PERIOD_NS);
            check({name, ", released, clock stopped"});
            clock_on = 1'b1;
        end
        watch({name, ", after release"});
    endtask

    // Write random contents into every register of the logic
    task automatic scramble(input bit unknown);
        if (unknown) begin
            dut.released = 'x;
            dut.run = 'x;
            dut.phases.window = 'x;
            dut.phases.integrate = 'x;
            dut.phases.rise_q = 'x;
            dut.phases.fall_q = 'x;
            dut.phases.valid_q = 'x;
            dut.search.window = 'x;
            dut.search.trial = 'x;
            dut.search.trim = 'x;
            dut.search.half = 'x;
            dut.search.cal = 'x;
            dut.search.cal_done = 'x;
        end else begin
            dut.released = $random(seed);
            dut.run = $random(seed);
            dut.phases.window = $random(seed);
            dut.phases.integrate = $random(seed);
            dut.phases.rise_q = $random(seed);
            dut.phases.fall_q = $random(seed);
            dut.phases.valid_q = $random(seed);
            dut.search.window = $random(seed);
            dut.search.trial = $random(seed);
            dut.search.trim = $random(seed);
            dut.search.half = $random(seed);
            dut.search.cal = $random(seed);
            dut.search.cal_done = $random(seed);
        end
    endtask

    // Stop the clock, or leave it running, at a random point
    task automatic settle_clock(input bit clocked);
        #($unsigned($random(seed)) % 9000 + 500.0);
        if (!clocked) clock_on = 1'b0;
    endtask

    initial begin
        bit clock_from_start;

        if (!$value$plusargs("clock_from_start=%d", clock_from_start))
            $fatal(1, "reset_test: +clock_from_start=0 or 1 is missing");

        // Start from the simulator's unknown registers, reset low from time zero
        start_scenario();
        clock_on = clock_from_start;
        #(1000.0);
        check("all-x start, reset held");
        #(3 * PERIOD_NS);
        check("all-x start, reset held three periods");
        rst_n = 1'b1;
        #(1000.0);
        check("all-x start, just released");
        clock_on = 1'b1;
        watch("all-x start, after release");
        end_scenario($sformatf("all-x start, clock %0s", clock_from_start ? "running" : "stopped until release"));

        // Scramble the registers, then reset with and without the clock
        for (int trial = 0; trial < SCRAMBLES; trial++) begin
            bit clocked, unknown;

            clocked = trial % 2;
            unknown = trial % 3 == 0;
            start_scenario();
            settle_clock(clocked);
            scramble(unknown);
            #(1000.0);
            reset_and_release($sformatf("scramble %0d", trial), clocked);
            end_scenario($sformatf("scramble %0d, %0s contents, clock %0s", trial, unknown ? "unknown" : "random",
                                   clocked ? "running" : "stopped"));
        end

        // Reset in the middle of the search
        for (int trial = 0; trial < 4; trial++) begin
            bit clocked;

            clocked = trial % 2;
            start_scenario();
            rst_n = 1'b0;
            #(1000.0);
            rst_n = 1'b1;
            repeat (26 + 3 * trial) @(posedge clk);
            settle_clock(clocked);
            reset_and_release($sformatf("mid-search %0d", trial), clocked);
            end_scenario($sformatf("mid-search %0d, clock %0s", trial, clocked ? "running" : "stopped"));
        end

        $display("%0d check points", check_points);
        $display("unknown_outputs = %0d", unknown_bits);
        $finish(0);
    end

endmodule
