// ============================================================================
// lesca_dsm.sv  first-order delta-sigma and thermometer code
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
    logic [8:0]  residue;
    logic        dither;
    logic [8:0]  residue_early, residue_late;
    logic [6:0]  code_early, code_late;
    logic [63:0] thermometer_early, thermometer_late;

    // ---------------------------------------------------------------- dither
    // x^16 + x^14 + x^13 + x^11 + 1, Fibonacci form
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)     lfsr <= SEED;
        else if (clear) lfsr <= SEED;
        else            lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
    end

    // ---------------------------------------------------------------- quantiser
    // Returns {code, fraction, thermometer}. Every input is an argument so that the
    // callers stay sensitive to all of them.
    function automatic logic [79:0] quantise(input logic [15:0] y, input logic [8:0] carried,
                                             input logic dither_bit, input logic running);
        logic [9:0]  fraction;
        logic [7:0]  level;
        logic [6:0]  level_code;
        logic [63:0] thermometer;

        // The fraction is summed alone and its carry increments the integer part,
        // which keeps a second full-width adder out of the path from y
        fraction   = running ? {1'b0, y[8:0]} + {1'b0, carried} + {9'd0, dither_bit} : {1'b0, y[8:0]};
        level      = {1'b0, y[15:9]} + {7'd0, running & fraction[9]};
        level_code = (level > 8'd64) ? 7'd64 : level[6:0];
        for (int k = 0; k < 64; k++) thermometer[k] = (level_code > 7'(k));
        return {level_code, running ? fraction[8:0] : 9'd0, thermometer};
    endfunction

    // Both outcomes are quantised so that the late decision only selects
    assign dither = dither_enable & lfsr[0];
    assign {code_early, residue_early, thermometer_early} = quantise(y_early, residue, dither, enable);
    assign {code_late, residue_late, thermometer_late}    = quantise(y_late, residue, dither, enable);

    // The residue keeps the fraction only, so a clamped level drops its carry.
    // The bank is driven from flops to keep glitches off the varactor drivers.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            residue <= '0;
            code    <= 7'd32;
            fine    <= {32'd0, {32{1'b1}}};
        end else begin
            residue <= clear ? 9'd0 : early ? residue_early : residue_late;
            code    <= early ? code_early : code_late;
            fine    <= early ? thermometer_early : thermometer_late;
        end
    end

endmodule
