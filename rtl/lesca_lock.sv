// ============================================================================
// lesca_lock.sv  lock and loss-of-lock detector
// ============================================================================
module lesca_lock (
    input  logic              clk,
    input  logic              rst_n,
    input  logic              clear,
    input  logic              active,
    input  logic              hold,
    input  logic              early,
    input  logic              slip,
    input  logic signed [3:0] change,
    input  logic              near_rise,
    input  logic              at_rail,
    input  logic [7:0]        window,
    input  logic [7:0]        balance_tolerance,
    output logic              locked,
    output logic              lol,
    output logic              loss
);

    logic [7:0]        elapsed;
    logic signed [8:0] balance;
    logic signed [8:0] balance_up, balance_down;
    logic              balanced_up, balanced_down;
    logic              window_end;
    logic signed [8:0] balance_next;
    logic              balanced;
    logic signed [9:0] lean_up, lean_down;
    logic              lopsided_up, lopsided_down;
    logic              lopsided;
    logic              moved;
    logic              moved_up;
    logic              walk;
    logic              leaning;
    logic [1:0]        one_sided;

    // ---------------------------------------------------------------- walk of the sampled index
    // In lock the index can only flicker between two neighbours, so its nonzero changes
    // alternate in sign. Two in a row of the same sign mean the phase has moved by a
    // whole state, which a steady slip does about every 30 cycles.
    assign walk = moved && (change != 4'sd0) && ((change > 4'sd0) == moved_up);

    // Faults count only in tracking, where the phase must already be near the rise state
    assign loss = active && (slip || walk || !near_rise || at_rail || leaning);

    // ---------------------------------------------------------------- early minus late
    // early arrives half a cycle late, so both outcomes are formed beforehand
    assign balance_up    = balance + 9'sd1;
    assign balance_down  = balance - 9'sd1;
    assign balanced_up   = (balance_up   <= $signed({1'b0, balance_tolerance})) &&
                           (balance_up   >= -$signed({1'b0, balance_tolerance}));
    assign balanced_down = (balance_down <= $signed({1'b0, balance_tolerance})) &&
                           (balance_down >= -$signed({1'b0, balance_tolerance}));
    assign window_end    = (elapsed + 8'd1 >= window);

    // Four windows in a row in lock whose decisions all have one sign are a loss. A slip
    // that leaves the index steady shows only here, since the tracking gear takes about
    // 5000 cycles to remove one state. The recovery from a band hop gave two at most.
    assign lean_up       = $signed({balance_up[8], balance_up});
    assign lean_down     = $signed({balance_down[8], balance_down});
    assign lopsided_up   = lean_up   >= $signed({2'b00, window});
    assign lopsided_down = lean_down <= -$signed({2'b00, window});

    lesca_select #(.WIDTH(11)) balance_select (
        .select (early),
        .high   ({lopsided_up, balanced_up, balance_up}),
        .low    ({lopsided_down, balanced_down, balance_down}),
        .out    ({lopsided, balanced, balance_next}));

    // ---------------------------------------------------------------- last index change
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            moved    <= 1'b0;
            moved_up <= 1'b0;
        end else if (clear || !active) begin
            moved    <= 1'b0;
            moved_up <= 1'b0;
        end else if (change != 4'sd0) begin
            moved    <= 1'b1;
            moved_up <= change > 4'sd0;
        end
    end

    // ---------------------------------------------------------------- windows
    // The windows go on after lock, and the loss they find is flagged on the next edge to
    // keep the half-cycle early path out of loss. A lock held through the gears of a band
    // hop runs no window.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed   <= '0;
            balance   <= '0;
            locked    <= 1'b0;
            lol       <= 1'b0;
            leaning   <= 1'b0;
            one_sided <= '0;
        end else if (clear) begin
            elapsed   <= '0;
            balance   <= '0;
            locked    <= 1'b0;
            lol       <= 1'b0;
            leaning   <= 1'b0;
            one_sided <= '0;
        end else if (loss) begin
            elapsed   <= '0;
            balance   <= '0;
            locked    <= 1'b0;
            lol       <= 1'b1;
            leaning   <= 1'b0;
            one_sided <= '0;
        end else if (!active) begin
            elapsed   <= '0;
            balance   <= '0;
            locked    <= 1'b0;
            leaning   <= 1'b0;
            one_sided <= '0;
        end else if (hold && locked) begin
            elapsed   <= '0;
            balance   <= '0;
            leaning   <= 1'b0;
            one_sided <= '0;
        end else if (window_end) begin
            elapsed   <= '0;
            balance   <= '0;
            leaning   <= locked && lopsided && (one_sided == 2'd3);
            one_sided <= (locked && lopsided) ? one_sided + 2'd1 : 2'd0;
            if (balanced && !locked) begin
                locked <= 1'b1;
                lol    <= 1'b0;
            end
        end else begin
            elapsed   <= elapsed + 8'd1;
            balance   <= balance_next;
        end
    end

endmodule
