// ============================================================================
// lesca_pi.sv  proportional-integral filter, 7.9 saturating
// ============================================================================
module lesca_pi (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        load,
    input  logic [15:0] load_value,
    input  logic        update,
    input  logic        average,
    input  logic        shift,
    input  logic        long_window,
    input  logic        early,
    input  logic [15:0] kp,
    input  logic [3:0]  ki_shift,
    output logic [15:0] integral,
    output logic [15:0] y_early,
    output logic [15:0] y_late,
    output logic        at_rail,
    output logic        balanced,
    output logic        turned
);

    localparam logic signed [17:0] TOP          = 18'sd32768;
    localparam logic [5:0]         EARLY_LOW    = 6'd13;
    localparam logic [5:0]         EARLY_HIGH   = 6'd19;

    logic [15:0] ki;
    logic [16:0] kp_ki;
    logic [15:0] integral_up, integral_down;
    logic [15:0] y_up, y_down;
    logic signed [23:0] y_total;
    logic signed [23:0] total_up, total_down;
    logic signed [19:0] scaled;
    logic [16:0] weight;
    logic [15:0] mean;
    logic [15:0] integral_next;
    logic [23:0] total_next;
    logic [5:0]  early_count, count_next;
    logic        last_early;
    logic [1:0]  turns, turns_up, turns_down, turns_next;

    function automatic logic [15:0] clamp(input logic signed [17:0] value);
        if (value < 0)        return 16'd0;
        else if (value > TOP) return 16'd32768;
        else                  return value[15:0];
    endfunction

    // ---------------------------------------------------------------- gains
    // Registered to keep the gear select and the shift out of the update path, so
    // a new gear takes effect one update after the shift. A nonzero Kp keeps Ki at
    // one LSB at least, because the tracking Kp lies below 2^ki_shift and would
    // otherwise leave the tracking gear with no integral path.
    logic [15:0] ki_shifted, ki_next;

    assign ki_shifted = kp >> ki_shift;
    assign ki_next    = (ki_shifted == 16'd0 && kp != 16'd0) ? 16'd1 : ki_shifted;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ki    <= '0;
            kp_ki <= '0;
        end else begin
            ki    <= ki_next;
            kp_ki <= {1'b0, kp} + {1'b0, ki_next};
        end
    end

    // ---------------------------------------------------------------- both outcomes
    // early comes from a falling-edge flop and has half a cycle. Both results are
    // formed from rising-edge state over the whole cycle, and early only selects.
    // y = clamp(clamp(I + Ki) + Kp) equals clamp(I + Ki + Kp) because Kp and Ki
    // share a sign, so y takes one adder.
    always_comb begin
        integral_up   = clamp($signed({2'b00, integral}) + $signed({2'b00, ki}));
        integral_down = clamp($signed({2'b00, integral}) - $signed({2'b00, ki}));
        y_up          = clamp($signed({2'b00, integral}) + $signed({1'b0, kp_ki}));
        y_down        = clamp($signed({2'b00, integral}) - $signed({1'b0, kp_ki}));
        weight        = long_window ? kp_ki : {1'b0, kp_ki[16:1]};
        total_up      = y_total + $signed({8'd0, integral}) + $signed({7'd0, weight});
        total_down    = y_total + $signed({8'd0, integral}) - $signed({7'd0, weight});
        scaled        = long_window ? 20'(y_total >>> 5) : 20'(y_total >>> 4);
        mean          = (scaled < 0) ? 16'd0 : (scaled > 20'sd32768) ? 16'd32768 : scaled[15:0];
    end

    lesca_select #(.WIDTH(16)) integral_select (
        .select (early), .high (integral_up), .low (integral_down), .out (integral_next));
    lesca_select #(.WIDTH(24)) total_select (
        .select (early), .high (total_up), .low (total_down), .out (total_next));
    lesca_select #(.WIDTH(6)) count_select (
        .select (early), .high (early_count + 6'd1), .low (early_count), .out (count_next));

    // ---------------------------------------------------------------- turns of the decision
    // Changes of sign in the window, counted up to two
    assign turns_up   = (!last_early && turns != 2'd2) ? turns + 2'd1 : turns;
    assign turns_down = ( last_early && turns != 2'd2) ? turns + 2'd1 : turns;

    lesca_select #(.WIDTH(2)) turns_select (
        .select (early), .high (turns_up), .low (turns_down), .out (turns_next));

    // ---------------------------------------------------------------- update
    // At a gear shift the integral is replaced by the mean of I + w e over the window
    // before the shift, because a faster gear leaves the integral off by several of its
    // own steps and the slower gain would take hundreds of cycles to remove that.
    // Gear 0 averages 16 updates with w = (Kp + Ki)/2, because 16 updates do not span a
    // whole number of limit cycles once the quantiser is registered, and the mean of y
    // then carries the imbalance of the decisions at the full Kp. Gear 1 averages 32
    // updates with the full w = Kp + Ki and hands over only on a balanced window, so
    // the mean of y is taken as it is. The terms are summed unclamped in one
    // three-input adder, the mean is taken from the flops of the sum, which keeps the
    // adder out of the integral path, and the mean is clamped to 0 and 64. An update
    // outside a window clears the sum and the counts.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral    <= 16'd16384;
            y_total     <= '0;
            early_count <= '0;
            turns       <= '0;
        end else if (load) begin
            integral    <= (load_value > 16'd32768) ? 16'd32768 : load_value;
            y_total     <= '0;
            early_count <= '0;
            turns       <= '0;
        end else if (clear) begin
            y_total     <= '0;
            early_count <= '0;
            turns       <= '0;
        end else if (update && shift) begin
            integral    <= mean;
            y_total     <= '0;
            early_count <= '0;
            turns       <= '0;
        end else if (update && average) begin
            integral    <= integral_next;
            y_total     <= signed'(total_next);
            early_count <= count_next;
            turns       <= turns_next;
        end else if (update) begin
            integral    <= integral_next;
            y_total     <= '0;
            early_count <= '0;
            turns       <= '0;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)      last_early <= 1'b0;
        else if (update) last_early <= early;
    end

    assign y_early = update ? y_up : integral;
    assign y_late  = update ? y_down : integral;
    assign at_rail = (integral == 16'd0) || (integral == 16'd32768);

    // ---------------------------------------------------------------- window balance
    // Counted from flops, so the hand-over decision has the whole cycle. A window whose
    // decisions change sign once or never holds a slew or a lone crossing, not a limit
    // cycle about the balance point, even when its counts are balanced.
    assign balanced = (early_count >= EARLY_LOW) && (early_count <= EARLY_HIGH);
    assign turned   = (turns == 2'd2);

endmodule
