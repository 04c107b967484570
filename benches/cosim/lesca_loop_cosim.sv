// ============================================================================
// lesca_loop_cosim.sv  lesca_ctrl wrapper for ngspice d_cosim
// ============================================================================
// vlnggen orders ports by its own rules, so every signal travels in one input
// and one output vector with a fixed bit map.
module lesca_loop_cosim (
    input  logic [32:0] din,
    output logic [79:0] dout
);

    logic        clk_ref, rst_n, warm;
    logic [2:0]  write_step;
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

    // ---------------------------------------------------------------- warm start writes
    // WAITS, band, integral, then control with enable, warm start, auto-restart and
    // dither set, on the first four rising edges after the internal reset releases.
    // Earlier writes would be lost in the synchroniser. Both waits are 2 cycles,
    // because the benches start the bias and the tank from a settled operating point.
    always_ff @(posedge clk_ref or negedge dut.rst_sync_n) begin
        if (!dut.rst_sync_n)         write_step <= 3'd0;
        else if (write_step != 3'd4) write_step <= write_step + 3'd1;
    end

    always_comb begin
        reg_we    = warm && (write_step != 3'd4);
        reg_addr  = 4'hF;
        reg_wdata = 16'd0;
        case (write_step)
            3'd0: begin reg_addr = 4'h9; reg_wdata = 16'h0202;             end
            3'd1: begin reg_addr = 4'h2; reg_wdata = {11'd0, din[15:11]}; end
            3'd2: begin reg_addr = 4'h3; reg_wdata = din[31:16];          end
            3'd3: begin reg_addr = 4'h0; reg_wdata = 16'h004D;            end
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
    // gear and the captured decision are internal, so they are read hierarchically.
    // A Verilated model starts with every flop at zero, and a reset that is low from
    // time zero gives it no edge. The synchroniser output starts low too, so every
    // flop behind it takes its reset value on the first rising edge of clk_ref.
    assign dout = {2'b00, dut.pd_sampled, dut.gear, cal_fail, lol, locked,
                   div_rst_n, dco_en, bias_en, band, fine};

endmodule
