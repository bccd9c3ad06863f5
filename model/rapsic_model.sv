// Rapsic channel, real-number model
`timescale 1ns / 1ps

module rapsic_model #(
    parameter real STEP_NS = 50.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        v_in,
    input  real        gm,
    input  real        vrange,
    input  real        c_ca,
    input  real        c_cb,
    input  real        c_oa_a,
    input  real        c_oa_b,
    input  real        c_ob_a,
    input  real        c_ob_b,
    input  real        c_f,
    input  real        c_in,
    input  real        c_gm,
    input  real        a0,
    input  real        offset,
    input  real        comparator_offset,
    input  real        dac_bit0,
    input  real        dac_bit1,
    input  real        dac_bit2,
    input  real        dac_bit3,
    input  real        dac_bit4,
    input  real        dac_half,
    output real        v_out,
    output logic       valid,
    output logic       cal_done,
    output logic       comp,
    output logic [4:0] trim,
    output logic       half
);

    localparam real STEP = STEP_NS * 1e-9;
    localparam logic [4:0] TRIM_RESET = 5'b10000;

    logic r_int_oa, r_int_ca, r_int_ob, r_int_cb;
    logic r_rd_a, r_rd_b, r_rs_a, r_rs_b, r_cfr, r_cm, r_cal, r_stb;

    real v_d, i_d, v_trim, v_cf;
    real q_gm, q_ca, q_cb, q_oa_a, q_oa_b, q_ob_a, q_ob_b;

    rapsic_logic control (
        .clk     (clk),
        .rst_n   (rst_n),
        .comp    (comp),
        .r_int_oa(r_int_oa),
        .r_int_ca(r_int_ca),
        .r_int_ob(r_int_ob),
        .r_int_cb(r_int_cb),
        .r_rd_a  (r_rd_a),
        .r_rd_b  (r_rd_b),
        .r_rs_a  (r_rs_a),
        .r_rs_b  (r_rs_b),
        .r_cfr   (r_cfr),
        .r_cm    (r_cm),
        .r_cal   (r_cal),
        .r_stb   (r_stb),
        .r_trim  (trim),
        .r_half  (half),
        .valid   (valid),
        .cal_done(cal_done)
    );

    // Convert the input to a current, shorted during calibration
    assign v_d = r_cal ? 0.0 : v_in;
    assign i_d = gm * vrange * $tanh(v_d / vrange);

    // Integrate the current on the transconductor's output node
    // The node's own capacitance c_gm stays connected through every window and joins whichever
    // capacitors the int requests connect, so it carries part of each window's charge into the next
    // one. Sample the input and the requests in mid-step, so that clock edges and input updates on
    // the step grid never race the step.
    always begin
        real node_charge, node_capacitance, v_node;

        #(STEP_NS / 2);
        node_capacitance = c_gm + (r_int_ca ? c_ca : 0.0) + (r_int_cb ? c_cb : 0.0)
                         + (r_int_oa ? c_oa_a + c_oa_b : 0.0) + (r_int_ob ? c_ob_a + c_ob_b : 0.0);
        node_charge = q_gm + i_d * STEP + (r_int_ca ? q_ca : 0.0) + (r_int_cb ? q_cb : 0.0)
                    + (r_int_oa ? q_oa_a + q_oa_b : 0.0) + (r_int_ob ? q_ob_a + q_ob_b : 0.0);
        if (node_capacitance > 0.0) begin
            v_node = node_charge / node_capacitance;
            q_gm = c_gm * v_node;
            if (r_int_ca) q_ca = c_ca * v_node;
            if (r_int_cb) q_cb = c_cb * v_node;
            if (r_int_oa) begin
                q_oa_a = c_oa_a * v_node;
                q_oa_b = c_oa_b * v_node;
            end
            if (r_int_ob) begin
                q_ob_a = c_ob_a * v_node;
                q_ob_b = c_ob_b * v_node;
            end
        end
        #(STEP_NS / 2);
    end

    // Move a read set's charge onto Cf
    // The OTA's finite gain divides the output by 1 + 1/(a0 beta), with beta = Cf over the
    // whole capacitance on the summing node.
    function automatic real transferred(input real charge, input real c_read);
        return charge / c_f / (1.0 + (1.0 + (c_read + c_in) / c_f) / a0);
    endfunction

    always @(posedge r_rd_b) begin
        v_cf += transferred(q_cb + q_ob_b + q_oa_a, c_cb + c_ob_b + c_oa_a);
        q_cb = 0.0;
        q_ob_b = 0.0;
        q_oa_a = 0.0;
    end

    always @(posedge r_rd_a) begin
        v_cf += transferred(q_ca + q_oa_b + q_ob_a, c_ca + c_oa_b + c_ob_a);
        q_ca = 0.0;
        q_oa_b = 0.0;
        q_ob_a = 0.0;
    end

    // Reset the read capacitors
    always @(posedge r_rs_b) begin
        q_cb = 0.0;
        q_ob_a = 0.0;
        q_ob_b = 0.0;
    end

    always @(posedge r_rs_a) begin
        q_ca = 0.0;
        q_oa_a = 0.0;
        q_oa_b = 0.0;
    end

    // Reset Cf
    always @(posedge r_cfr) v_cf = 0.0;

    // Add the trim DAC, zero at the reset code with the half unit on
    function automatic real dac_step(input logic on, input logic reset_value, input real weight);
        return weight * ((on ? 1.0 : 0.0) - (reset_value ? 1.0 : 0.0));
    endfunction

    assign v_trim = dac_step(trim[0], TRIM_RESET[0], dac_bit0) + dac_step(trim[1], TRIM_RESET[1], dac_bit1)
                  + dac_step(trim[2], TRIM_RESET[2], dac_bit2) + dac_step(trim[3], TRIM_RESET[3], dac_bit3)
                  + dac_step(trim[4], TRIM_RESET[4], dac_bit4) + dac_step(half, 1'b1, dac_half);

    // Short the output while Cf is reset
    assign v_out = r_cfr ? 0.0 : v_cf + offset + v_trim;

    // Latch the comparator at each strobe
    always @(posedge r_stb) comp <= v_out > comparator_offset;

endmodule
