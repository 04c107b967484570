// ============================================================================
// reset_planted_x.sv  lesca_ctrl stand-in with two unknown outputs
// ============================================================================
// fine[5] comes from a flop that no reset reaches and band[2] is not driven, so
// the reset test must count exactly two unknown bits. The other outputs are reset.
module lesca_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        pd_early,
    input  logic [7:0]  div_state,
    output logic        bias_en,
    output logic        dco_en,
    output logic        div_rst_n,
    output wire  [4:0]  band,
    output logic [63:0] fine,
    output logic        locked,
    output logic        lol,
    output logic        cal_fail,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    logic stuck;

    always_ff @(posedge clk_ref) stuck <= stuck;

    always_ff @(posedge clk_ref or negedge rst_n) begin
        if (!rst_n) begin
            {bias_en, dco_en, div_rst_n, locked, lol, cal_fail} <= '0;
            reg_rdata <= '0;
        end else begin
            bias_en   <= 1'b1;
            reg_rdata <= reg_wdata;
        end
    end

    assign band[1:0] = 2'b00;
    assign band[4:3] = 2'b10;

    always_comb begin
        fine    = {32'd0, {32{1'b1}}};
        fine[5] = stuck;
    end

endmodule
