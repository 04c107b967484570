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
    input  logic        early,
    input  logic [15:0] kp,
    input  logic [3:0]  ki_shift,
    output logic [15:0] integral,
    output logic [15:0] y_early,
    output logic [15:0] y_late,
    output logic        at_rail
);

    localparam logic signed [17:0] TOP = 18'sd32768;

    logic [15:0] ki;
    logic [16:0] kp_ki;
    logic [15:0] integral_up, integral_down;
    logic [15:0] y_up, y_down;
    logic [19:0] y_total;
    logic [19:0] total_up, total_down;
    logic [15:0] shift_up, shift_down;

    function automatic logic [15:0] clamp(input logic signed [17:0] value);
        if (value < 0)        return 16'd0;
        else if (value > TOP) return 16'd32768;
        else                  return value[15:0];
    endfunction

    // ---------------------------------------------------------------- gains
    // Registered to keep the gear select and the shift out of the update path, so
    // a new gear takes effect one update after the shift.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ki    <= '0;
            kp_ki <= '0;
        end else begin
            ki    <= kp >> ki_shift;
            kp_ki <= {1'b0, kp} + {1'b0, kp >> ki_shift};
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
        total_up      = y_total + {4'd0, y_up};
        total_down    = y_total + {4'd0, y_down};
        shift_up      = (total_up[19:4] > 16'd32768) ? 16'd32768 : total_up[19:4];
        shift_down    = (total_down[19:4] > 16'd32768) ? 16'd32768 : total_down[19:4];
    end

    // ---------------------------------------------------------------- update
    // At a gear shift the integral is replaced by the mean of y over the last 16
    // updates, because a faster gear leaves the integral off by several of its own
    // steps and the slower gain would take hundreds of cycles to remove that.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integral <= 16'd16384;
            y_total  <= '0;
        end else if (load) begin
            integral <= (load_value > 16'd32768) ? 16'd32768 : load_value;
            y_total  <= '0;
        end else if (clear) begin
            y_total  <= '0;
        end else if (update && shift) begin
            integral <= early ? shift_up : shift_down;
            y_total  <= '0;
        end else if (update) begin
            integral <= early ? integral_up : integral_down;
            if (average) y_total <= early ? total_up : total_down;
        end
    end

    assign y_early = update ? y_up : integral;
    assign y_late  = update ? y_down : integral;
    assign at_rail = (integral == 16'd0) || (integral == 16'd32768);

endmodule
