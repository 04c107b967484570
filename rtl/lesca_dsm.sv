// ============================================================================
// lesca_dsm.sv  half-cycle first-order delta-sigma and thermometer code
// ============================================================================
module lesca_dsm (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        enable,
    input  logic        dither_enable,
    input  logic        early,
    input  logic [15:0] y_early,
    input  logic [15:0] y_late,
    output logic [6:0]  code,
    output logic [63:0] fine
);

    localparam logic [15:0] SEED = 16'hACE1;

    logic [15:0] lfsr;
    logic [15:0] level, level_next;
    logic [6:0]  whole_held;
    logic        running;
    logic        dither_rise, dither_fall;
    logic [9:0]  first, second;
    logic        carry_rise, carry_fall, carry_fall_next;
    logic [8:0]  residue;
    logic [7:0]  level_rise;
    logic [63:0] thermometer_rise, thermometer_fall;
    logic [63:0] fine_rise, fine_fall;

    // ---------------------------------------------------------------- dither
    // x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form, two steps a cycle so that each
    // half step draws its own bit
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     lfsr <= SEED;
        else if (clear) lfsr <= SEED;
        else            lfsr <= {lfsr[13:0],
                                 lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10],
                                 lfsr[14] ^ lfsr[12] ^ lfsr[11] ^ lfsr[9]};
    end

    assign dither_rise = dither_enable & lfsr[0];
    assign dither_fall = dither_enable & lfsr[1];

    // ---------------------------------------------------------------- thermometer
    // A carry shifts the integer part's thermometer by one unit. An integer part of
    // 64 or more gives all ones either way, so the code clamps at 64 by itself.
    function automatic logic [63:0] thermometer(input logic [6:0] whole, input logic carry);
        logic [63:0] units;
        for (int k = 0; k < 64; k++) units[k] = (whole > 7'(k));
        return carry ? {units[62:0], 1'b1} : units;
    endfunction

    // ---------------------------------------------------------------- level register
    // The decision selects the level half a cycle after its capture, and the quantiser
    // runs from the registered level.
    lesca_select #(.WIDTH(16)) level_select (
        .select (early), .high (y_early), .low (y_late), .out (level_next));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level      <= 16'd16384;
            whole_held <= 7'd32;
            running    <= 1'b0;
        end else begin
            level      <= level_next;
            whole_held <= level[15:9];
            running    <= enable;
        end
    end

    // ---------------------------------------------------------------- half steps
    // The modulator takes two steps a reference cycle from one level, so that each
    // code is held for half a cycle and the phase grid of a whole-unit level is
    // halved. Both steps are summed before the rising edge. The first step's code
    // drives the bank from that edge, and the second's carry is kept for the falling
    // edge, which therefore decodes only the held integer part.
    always_comb begin
        first           = {1'b0, level[8:0]} + {1'b0, residue} + {9'd0, dither_rise};
        second          = {1'b0, level[8:0]} + {1'b0, first[8:0]} + {9'd0, dither_fall};
        carry_rise      = running & first[9];
        carry_fall_next = running & second[9];
        level_rise      = {1'b0, level[15:9]} + {7'd0, carry_rise};
    end

    assign thermometer_rise = thermometer(level[15:9], carry_rise);
    assign thermometer_fall = thermometer(whole_held, carry_fall);

    // ---------------------------------------------------------------- outputs
    // Each fine bit is the XOR of a rising-edge and a falling-edge flop, and each flop
    // stores the wanted bit XOR the other one. Only one of the pair changes at an
    // edge, so the bank sees one clean transition an edge with no flop clocked on both.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue    <= '0;
            carry_fall <= 1'b0;
            code       <= 7'd32;
            fine_rise  <= {32'd0, {32{1'b1}}};
        end else begin
            residue    <= (clear || !running) ? 9'd0 : second[8:0];
            carry_fall <= carry_fall_next;
            code       <= (level_rise > 8'd64) ? 7'd64 : level_rise[6:0];
            fine_rise  <= thermometer_rise ^ fine_fall;
        end
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) fine_fall <= '0;
        else        fine_fall <= thermometer_fall ^ fine_rise;
    end

    assign fine = fine_rise ^ fine_fall;

endmodule
