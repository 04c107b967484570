// ============================================================================
// lesca_lock.sv  lock and loss-of-lock detector
// ============================================================================
module lesca_lock (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       clear,
    input  logic       active,
    input  logic       early,
    input  logic       slip,
    input  logic       near_rise,
    input  logic       at_rail,
    input  logic [7:0] window,
    input  logic [7:0] balance_tolerance,
    output logic       locked,
    output logic       lol,
    output logic       loss
);

    logic [7:0]        elapsed;
    logic signed [8:0] balance;
    logic signed [8:0] balance_up, balance_down;
    logic              balanced_up, balanced_down;
    logic              window_end;
    logic signed [8:0] balance_next;
    logic              balanced;

    // Faults count only in tracking, where the phase must already be near the rise state
    assign loss = active && (slip || !near_rise || at_rail);

    // ---------------------------------------------------------------- early minus late
    // early arrives half a cycle late, so both outcomes are formed beforehand
    assign balance_up    = balance + 9'sd1;
    assign balance_down  = balance - 9'sd1;
    assign balanced_up   = (balance_up   <= $signed({1'b0, balance_tolerance})) &&
                           (balance_up   >= -$signed({1'b0, balance_tolerance}));
    assign balanced_down = (balance_down <= $signed({1'b0, balance_tolerance})) &&
                           (balance_down >= -$signed({1'b0, balance_tolerance}));
    assign window_end    = (elapsed + 8'd1 >= window);

    lesca_select #(.WIDTH(10)) balance_select (
        .select (early),
        .high   ({balanced_up, balance_up}),
        .low    ({balanced_down, balance_down}),
        .out    ({balanced, balance_next}));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed <= '0;
            balance <= '0;
            locked  <= 1'b0;
            lol     <= 1'b0;
        end else if (clear) begin
            elapsed <= '0;
            balance <= '0;
            locked  <= 1'b0;
            lol     <= 1'b0;
        end else if (loss) begin
            elapsed <= '0;
            balance <= '0;
            locked  <= 1'b0;
            lol     <= 1'b1;
        end else if (!active) begin
            elapsed <= '0;
            balance <= '0;
            locked  <= 1'b0;
        end else if (!locked) begin

            // ------------------------------------------------------------ window
            if (window_end) begin
                elapsed <= '0;
                balance <= '0;
                if (balanced) begin
                    locked <= 1'b1;
                    lol    <= 1'b0;
                end
            end else begin
                elapsed <= elapsed + 8'd1;
                balance <= balance_next;
            end
        end
    end

endmodule
