// Window phase generator
`timescale 1ns / 1ps

module phase_gen (
    input  logic clk,
    input  logic run,
    input  logic strobe,
    output logic int_oa,
    output logic int_ca,
    output logic int_ob,
    output logic int_cb,
    output logic rd_a,
    output logic rd_b,
    output logic rs_a,
    output logic rs_b,
    output logic cfr,
    output logic stb,
    output logic cm,
    output logic valid
);

    // Index the half-window requests
    localparam int RD_A = 5, RD_B = 4, RS_A = 3, RS_B = 2, CFR = 1, STB = 0;

    logic [1:0] window;
    logic [3:0] integrate;
    logic [5:0] rise_q, fall_q, halves;
    logic       valid_q;

    function automatic logic [3:0] integrate_for(input logic [1:0] k);
        return 4'b0001 << k;
    endfunction

    function automatic logic [5:0] first_half(input logic [1:0] k, input logic strobe_on);
        case (k)
            2'd1:    return 6'b1 << RD_B;
            2'd3:    return 6'b1 << RD_A;
            default: return strobe_on ? 6'b1 << STB : '0;
        endcase
    endfunction

    function automatic logic [5:0] second_half(input logic [1:0] k);
        case (k)
            2'd1:    return 6'b1 << RS_B;
            2'd3:    return 6'b1 << RS_A;
            default: return 6'b1 << CFR;
        endcase
    endfunction

    // Count windows on the rising edge
    always_ff @(posedge clk or negedge run)
        if (!run) window <= 2'd0;
        else      window <= window + 2'd1;

    // Register integrate requests where they change
    always_ff @(posedge clk or negedge run)
        if (!run) integrate <= 4'b0001;
        else      integrate <= integrate_for(window + 2'd1);

    // Build half-window requests from a double-edge register
    // Each edge updates only its own half of the pair, so the XOR moves once per edge and never pulses.
    always_ff @(posedge clk or negedge run)
        if (!run) rise_q <= 6'b1 << STB;
        else      rise_q <= first_half(window + 2'd1, strobe) ^ fall_q;

    always_ff @(negedge clk or negedge run)
        if (!run) fall_q <= '0;
        else      fall_q <= second_half(window) ^ rise_q;

    assign halves = rise_q ^ fall_q;

    // Flag the held output from mid odd window to mid even window
    always_ff @(negedge clk or negedge run)
        if (!run) valid_q <= 1'b0;
        else      valid_q <= window[0];

    // Hold the reset phase until the first window starts
    // The registers reset to window 0, so run alone switches the outputs at the edge that starts it.
    assign {int_cb, int_ob, int_ca, int_oa} = run ? integrate : 4'b1000;
    assign {rd_a, rd_b, rs_a, rs_b, cfr, stb} = run ? halves : 6'b1 << RS_A;
    assign valid = run & valid_q;
    assign cm = clk;

endmodule
