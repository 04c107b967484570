// ============================================================================
// lesca_loop_cosim.sv  lesca_ctrl wrapper for ngspice d_cosim
// ============================================================================
// vlnggen orders ports by its own rules, so every signal travels in one input
// and one output vector with a fixed bit map.
module lesca_loop_cosim (
    input  logic [32:0] din,
    output logic [79:0] dout
);

    logic        clk_ref, rst_n, ctrl_rst_n, warm;
    logic [79:0] live;
    logic [1:0]  write_step;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_we;
    logic [15:0] reg_rdata;
    logic        bias_en, dco_en, div_rst_n, locked, lol, cal_fail;
    logic [4:0]  band;
    logic [63:0] fine;

    assign clk_ref = din[0];
    assign rst_n   = din[1];
    assign warm    = din[32];

    // ---------------------------------------------------------------- reset values
    // A reset that starts low gives the Verilated model no edge, so its flops would read
    // zero until the first clock edge. Until the internal reset of lesca_ctrl releases,
    // two rising edges after rst_n, the outputs are therefore forced to its reset values
    // (band 16, fine code 32, all else low).
    localparam logic [79:0] RESET_OUTPUTS = {11'd0, 5'd16, 32'd0, 32'hFFFF_FFFF};

    assign ctrl_rst_n = dut.rst_sync_n;

    // ---------------------------------------------------------------- warm start writes
    // Band, integral, then control with enable, warm start, auto-restart and dither set,
    // on the first three rising edges after the internal reset releases. Earlier writes
    // would be lost in the synchroniser.
    always_ff @(posedge clk_ref or negedge ctrl_rst_n) begin
        if (!ctrl_rst_n)             write_step <= 2'd0;
        else if (write_step != 2'd3) write_step <= write_step + 2'd1;
    end

    always_comb begin
        reg_we    = warm && (write_step != 2'd3);
        reg_addr  = 4'hF;
        reg_wdata = 16'd0;
        case (write_step)
            2'd0: begin reg_addr = 4'h2; reg_wdata = {11'd0, din[15:11]}; end
            2'd1: begin reg_addr = 4'h3; reg_wdata = din[31:16];          end
            2'd2: begin reg_addr = 4'h0; reg_wdata = 16'h004D;            end
            default: ;
        endcase
    end

    lesca_ctrl dut (
        .clk_ref   (clk_ref),
        .rst_n     (rst_n),
        .pd_early  (din[2]),
        .div_state (din[10:3]),
        .bias_en   (bias_en),
        .dco_en    (dco_en),
        .div_rst_n (div_rst_n),
        .band      (band),
        .fine      (fine),
        .locked    (locked),
        .lol       (lol),
        .cal_fail  (cal_fail),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_we    (reg_we),
        .reg_rdata (reg_rdata)
    );

    // ---------------------------------------------------------------- output map
    // gear and the captured decision are internal, so they are read hierarchically
    assign live = {2'b00, dut.pd_sampled, dut.gear, cal_fail, lol, locked,
                   div_rst_n, dco_en, bias_en, band, fine};

    // ---------------------------------------------------------------- warm start hold
    // A warm start stands for a loop that already runs at the warm codes, so until gear 1
    // starts, the enables are held high and the band and fine code are the warm ones.
    // Otherwise the tank rings down, or settles from another band, during the register writes.
    logic        started;
    logic [63:0] warm_fine;

    always_ff @(posedge clk_ref or negedge ctrl_rst_n) begin
        if (!ctrl_rst_n)         started <= 1'b0;
        else if (dut.gear != 0)  started <= 1'b1;
    end

    always_comb begin
        for (int unit = 0; unit < 64; unit++)
            warm_fine[unit] = unit < int'(din[31:25]);
    end

    always_comb begin
        dout = (rst_n && ctrl_rst_n) ? live : RESET_OUTPUTS;
        if (warm && !started) begin
            dout[63:0]  = warm_fine;
            dout[68:64] = din[15:11];
            dout[69]    = 1'b1;
            dout[70]    = 1'b1;
        end
    end

endmodule
