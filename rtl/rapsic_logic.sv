// Rapsic logic top
`timescale 1ns / 1ps

module rapsic_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       r_int_oa,
    output logic       r_int_ca,
    output logic       r_int_ob,
    output logic       r_int_cb,
    output logic       r_rd_a,
    output logic       r_rd_b,
    output logic       r_rs_a,
    output logic       r_rs_b,
    output logic       r_cfr,
    output logic       r_cm,
    output logic       r_cal,
    output logic       r_stb,
    output logic [4:0] r_trim,
    output logic       r_half,
    output logic       valid,
    output logic       cal_done
);

    logic reset_n, released, run, strobe_on;

    // Buffer the reset input
    // always_comb runs once at time zero, so a reset that is low from the start, with no falling
    // edge for the flops to see, still clears them in simulation.
    always_comb reset_n = rst_n;

    // Synchronise the reset release
    // run gates every switch request, so it must never go metastable: two stages, and window 0
    // starts at the second rising edge after rst_n rises.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) {run, released} <= 2'b00;
        else          {run, released} <= {released, 1'b1};

    phase_gen phases (
        .clk   (clk),
        .run   (run),
        .strobe(strobe_on),
        .int_oa(r_int_oa),
        .int_ca(r_int_ca),
        .int_ob(r_int_ob),
        .int_cb(r_int_cb),
        .rd_a  (r_rd_a),
        .rd_b  (r_rd_b),
        .rs_a  (r_rs_a),
        .rs_b  (r_rs_b),
        .cfr   (r_cfr),
        .stb   (r_stb),
        .cm    (r_cm),
        .valid (valid)
    );

    cal_sar search (
        .clk     (clk),
        .run     (run),
        .comp    (comp),
        .strobe  (strobe_on),
        .cal     (r_cal),
        .cal_done(cal_done),
        .trim    (r_trim),
        .half    (r_half)
    );

endmodule
