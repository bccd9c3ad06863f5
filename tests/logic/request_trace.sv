// Request trace of the logic
`timescale 1ns / 1ps

module request_trace;

    localparam real HALF_NS = 5000.0;
    localparam real FIRST_RISE_NS = 7000.0;
    localparam real RELEASE_NS = 12000.0;
    localparam real STOP_NS = 600000.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [19:0] requests;

    rapsic_logic dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .comp    (1'b0),
        .r_int_oa(requests[0]),
        .r_int_ca(requests[1]),
        .r_int_ob(requests[2]),
        .r_int_cb(requests[3]),
        .r_rd_a  (requests[4]),
        .r_rd_b  (requests[5]),
        .r_rs_a  (requests[6]),
        .r_rs_b  (requests[7]),
        .r_cfr   (requests[8]),
        .r_cm    (requests[9]),
        .r_cal   (requests[10]),
        .r_stb   (requests[11]),
        .r_trim  (requests[16:12]),
        .r_half  (requests[17]),
        .valid   (requests[18]),
        .cal_done(requests[19])
    );

    // Drive the channel testbench's clock and reset
    initial begin
        #(FIRST_RISE_NS);
        forever begin
            clk = 1'b1;
            #(HALF_NS);
            clk = 1'b0;
            #(HALF_NS);
        end
    end

    initial begin
        #(RELEASE_NS) rst_n = 1'b1;
    end

    // Print every change of the requests, time in ps
    always @(requests) $display("%0t %b", $time, requests);

    initial begin
        #(STOP_NS) $finish;
    end

endmodule
