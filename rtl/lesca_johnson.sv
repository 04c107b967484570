// ============================================================================
// lesca_johnson.sv  divider state decode, change and slip
// ============================================================================
module lesca_johnson (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [7:0]        div_state,
    input  logic [3:0]        rise_state,
    input  logic [2:0]        state_tolerance,
    output logic [3:0]        index,
    output logic signed [3:0] change,
    output logic              slip,
    output logic              near_rise
);

    logic [7:0] state_sync;
    logic [3:0] ones;
    logic [3:0] decoded;
    logic signed [3:0] step;
    logic signed [3:0] offset;
    logic [3:0] distance;

    lesca_sync #(.WIDTH(8)) sync (
        .clk      (clk),
        .rst_n    (rst_n),
        .async_in (div_state),
        .sync_out (state_sync)
    );

    // ---------------------------------------------------------------- decode
    // S7 low: index is the number of ones. S7 high: 16 minus that number.
    always_comb begin
        ones = '0;
        for (int k = 0; k < 8; k++) ones = ones + {3'b000, state_sync[k]};
        decoded = state_sync[7] ? 4'(5'd16 - {1'b0, ones}) : ones;
    end

    // Four-bit wrap gives the change modulo 16 in -8..7
    assign step = signed'(decoded - index);

    // ---------------------------------------------------------------- distance to rise state
    assign offset   = signed'(index - rise_state);
    assign distance = offset[3] ? 4'(-offset) : 4'(offset);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            index  <= '0;
            change <= '0;
            slip   <= 1'b0;
        end else begin
            index  <= decoded;
            change <= step;
            slip   <= (step > 4'sd1) || (step < -4'sd1);
        end
    end

    assign near_rise = (distance <= {1'b0, state_tolerance});

endmodule
