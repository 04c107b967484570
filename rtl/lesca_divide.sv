// ============================================================================
// lesca_divide.sv  sequential unsigned divider
// ============================================================================
module lesca_divide #(
    parameter int NUMERATOR   = 26,
    parameter int DENOMINATOR = 12
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   start,
    input  logic [NUMERATOR-1:0]   numerator,
    input  logic [DENOMINATOR-1:0] denominator,
    output logic                   done,
    output logic [NUMERATOR-1:0]   quotient
);

    logic [DENOMINATOR-1:0]         remainder;
    logic [DENOMINATOR:0]           trial;
    logic [$clog2(NUMERATOR+1)-1:0] bits_left;

    // Dividend bits leave at the top while quotient bits enter at the bottom,
    // so one register holds both and ends as the quotient
    assign trial = {remainder, quotient[NUMERATOR-1]} - {1'b0, denominator};

    // ---------------------------------------------------------------- restoring division
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            quotient  <= '0;
            bits_left <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                remainder <= '0;
                quotient  <= numerator;
                bits_left <= NUMERATOR[$clog2(NUMERATOR+1)-1:0];
            end else if (bits_left != 0) begin
                bits_left <= bits_left - 1'b1;
                if (!trial[DENOMINATOR]) begin
                    remainder <= trial[DENOMINATOR-1:0];
                    quotient  <= {quotient[NUMERATOR-2:0], 1'b1};
                end else begin
                    remainder <= {remainder[DENOMINATOR-2:0], quotient[NUMERATOR-1]};
                    quotient  <= {quotient[NUMERATOR-2:0], 1'b0};
                end
                if (bits_left == 1) done <= 1'b1;
            end
        end
    end

endmodule
