// ============================================================================
// loop_model.sv  behavioural DCO, dividers and BBPD for logic tests
// ============================================================================
`timescale 1ps/1fs
module loop_model (
    input  logic        clk_ref,
    input  logic        dco_en,
    input  logic        div_rst_n,
    input  logic [4:0]  band,
    input  logic [63:0] fine,
    output logic [7:0]  div_state,
    output logic        pd_early
);

    // ---------------------------------------------------------------- frequency plan
    // Set by the testbench before reset is released
    real top_hz       = 3.52e9;
    real band_step_hz = 19.35e6;
    real unit_hz      = 0.65e6;

    // When set, the divide-by-2 is re-phased at every divider release so that the
    // first feedback edge lands this far after the next reference edge
    bit  set_release_error = 0;
    real release_error_ps  = 0.0;

    // Divide-by-2 edges that the Johnson ring misses, to force a slip
    int  swallow = 0;

    real frequency_hz;
    real next_edge_ps;
    real feedback_rise_ps;
    real phase_error_ps;

    assign frequency_hz = top_hz - band * band_step_hz - $countones(fine) * unit_hz;

    // ---------------------------------------------------------------- divide by 2 and Johnson ring
    // Edge times are kept as reals so that rounding does not build up
    initial begin
        div_state        = 8'd0;
        next_edge_ps     = 1000.0;
        feedback_rise_ps = -1.0e9;
        forever begin
            #(next_edge_ps - $realtime);
            if (swallow > 0) swallow--;
            else if (div_rst_n && dco_en) begin
                div_state = {div_state[6:0], ~div_state[7]};
                if (div_state == 8'hFF) feedback_rise_ps = $realtime;
            end
            next_edge_ps = next_edge_ps + 2.0e12 / frequency_hz;
        end
    end

    always @(negedge div_rst_n) div_state = 8'd0;

    always @(posedge div_rst_n) if (set_release_error)
        next_edge_ps = $realtime + 5000.0 - 7.0 * 2.0e12 / frequency_hz + release_error_ps;

    // ---------------------------------------------------------------- detector
    // Negative when the feedback edge leads the reference edge
    always @(posedge clk_ref) begin
        pd_early <= #100 div_state[7];
        phase_error_ps = feedback_rise_ps - $realtime;
        if (phase_error_ps < -5000.0) phase_error_ps = phase_error_ps + 10000.0;
    end

endmodule
