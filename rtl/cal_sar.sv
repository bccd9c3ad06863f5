// Offset calibration search
`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       run,
    input  logic       comp,
    output logic       strobe,
    output logic       cal,
    output logic       cal_done,
    output logic [4:0] trim,
    output logic       half
);

    localparam int WAIT_SAMPLES = 11;
    localparam int FIRST_WINDOW = 2 * WAIT_SAMPLES;
    localparam int DONE_WINDOW = 42;

    logic [5:0] window;
    logic [4:0] trial;
    logic       decide;

    // Count windows up to the end of calibration
    always_ff @(posedge clk or negedge run)
        if (!run)                       window <= '0;
        else if (window != DONE_WINDOW) window <= window + 6'd1;

    // Reconnect the input when window 42 starts
    always_ff @(posedge clk or negedge run)
        if (!run) begin
            cal      <= 1'b1;
            cal_done <= 1'b0;
        end else if (window == DONE_WINDOW - 1) begin
            cal      <= 1'b0;
            cal_done <= 1'b1;
        end

    // Ask for comparator strobes until the search ends
    // phase_gen registers the strobe request at the edge that starts the next window, so the request
    // drops in window 41 and window 42, the first with cal_done high, gets no strobe.
    assign strobe = window < DONE_WINDOW - 1;

    // Decide one bit in every other strobe window
    // The comparator latches on the strobe, so comp is read at the falling edge of that window.
    // A high comp means outp is above outn, and the trial bit is cleared.
    assign decide = trial != '0 && window >= FIRST_WINDOW && window[1:0] == 2'd2;

    always_ff @(negedge clk or negedge run)
        if (!run) begin
            trim  <= 5'b10000;
            trial <= 5'b10000;
            half  <= 1'b1;
        end else if (decide) begin
            trim  <= (comp ? trim & ~trial : trim) | (trial >> 1);
            trial <= trial >> 1;
            if (trial[0]) half <= 1'b0;
        end

endmodule
