// ============================================================================
// lesca_regs.sv  register block on clk_ref
// ============================================================================
module lesca_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    // ---------------------------------------------------------------- control
    output logic        enable,
    output logic        restart,
    output logic        warm_start,
    output logic        auto_restart,
    output logic        manual_band,
    output logic        manual_fine,
    output logic        dither_enable,
    output logic [4:0]  manual_band_code,
    output logic [6:0]  manual_fine_code,
    output logic [4:0]  warm_band,
    output logic [15:0] warm_integral,
    output logic [15:0] kp_gear0,
    output logic [15:0] kp_gear1,
    output logic [15:0] kp_track,
    output logic [7:0]  gear0_cycles,
    output logic [7:0]  gear1_cycles,
    output logic [7:0]  window_fine,
    output logic [7:0]  window_coarse,
    output logic [7:0]  bias_wait,
    output logic [7:0]  dco_wait,
    output logic [3:0]  rise_state,
    output logic [2:0]  state_tolerance,
    output logic [7:0]  balance_tolerance,
    output logic [7:0]  lock_window,
    output logic [3:0]  ki_shift,
    output logic [3:0]  preset_margin,
    output logic [4:0]  hop_threshold,
    output logic        hop_gear1,

    // ---------------------------------------------------------------- read-back
    input  logic [3:0]  seq_state,
    input  logic [1:0]  gear,
    input  logic [3:0]  index,
    input  logic [4:0]  band,
    input  logic [1:0]  band_moves,
    input  logic [15:0] integral,
    input  logic [6:0]  code,
    input  logic [6:0]  band_step,
    input  logic [3:0]  hop_count,
    input  logic [15:0] status
);

    // ---------------------------------------------------------------- map
    localparam logic [3:0] CONTROL       = 4'h0;
    localparam logic [3:0] MANUAL        = 4'h1;
    localparam logic [3:0] WARM_BAND     = 4'h2;
    localparam logic [3:0] WARM_INTEGRAL = 4'h3;
    localparam logic [3:0] KP_GEAR0      = 4'h4;
    localparam logic [3:0] KP_GEAR1      = 4'h5;
    localparam logic [3:0] KP_TRACK      = 4'h6;
    localparam logic [3:0] GEAR_CYCLES   = 4'h7;
    localparam logic [3:0] WINDOWS       = 4'h8;
    localparam logic [3:0] WAITS         = 4'h9;
    localparam logic [3:0] LOCK          = 4'hA;
    localparam logic [3:0] LOCK_WINDOW   = 4'hB;
    localparam logic [3:0] STATE         = 4'hC;
    localparam logic [3:0] BAND          = 4'hD;
    localparam logic [3:0] INTEGRAL      = 4'hE;
    localparam logic [3:0] STATUS        = 4'hF;

    localparam logic [4:0]  HOP_LIMIT = 5'd10;
    localparam logic [15:0] FINE_TOP  = 16'd32768;

    logic write_control;

    assign write_control = reg_we && (reg_addr == CONTROL);

    // ---------------------------------------------------------------- clamps
    // A count of zero would stall the frequency count, end a gear or a window at once,
    // or read back as a wait that is not taken, so it is stored as one
    function automatic logic [7:0] at_least_one(input logic [7:0] value);
        return (value == 8'd0) ? 8'd1 : value;
    endfunction

    // ---------------------------------------------------------------- writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable            <= 1'b1;
            auto_restart      <= 1'b1;
            manual_band       <= 1'b0;
            manual_fine       <= 1'b0;
            dither_enable     <= 1'b1;
            manual_band_code  <= 5'd16;
            manual_fine_code  <= 7'd32;
            warm_band         <= 5'd16;
            warm_integral     <= 16'd16384;
            kp_gear0          <= 16'd2048;
            kp_gear1          <= 16'd512;
            kp_track          <= 16'd12;
            gear0_cycles      <= 8'd128;
            gear1_cycles      <= 8'd32;
            window_fine       <= 8'd128;
            window_coarse     <= 8'd64;
            bias_wait         <= 8'd50;
            dco_wait          <= 8'd30;
            rise_state        <= 4'd8;
            state_tolerance   <= 3'd2;
            balance_tolerance <= 8'd16;
            lock_window       <= 8'd64;
            ki_shift          <= 4'd5;
            preset_margin     <= 4'd10;
            hop_threshold     <= 5'd6;
            hop_gear1         <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                CONTROL: begin
                    enable        <= reg_wdata[0];
                    auto_restart  <= reg_wdata[3];
                    manual_band   <= reg_wdata[4];
                    manual_fine   <= reg_wdata[5];
                    dither_enable <= reg_wdata[6];
                    hop_gear1     <= reg_wdata[7];
                    hop_threshold <= (reg_wdata[12:8] > HOP_LIMIT) ? HOP_LIMIT : reg_wdata[12:8];
                end
                MANUAL: begin
                    manual_band_code <= reg_wdata[4:0];
                    manual_fine_code <= (reg_wdata[14:8] > 7'd64) ? 7'd64 : reg_wdata[14:8];
                end
                WARM_BAND:     warm_band     <= reg_wdata[4:0];
                WARM_INTEGRAL: warm_integral <= (reg_wdata > FINE_TOP) ? FINE_TOP : reg_wdata;
                KP_GEAR0:      kp_gear0      <= reg_wdata;
                KP_GEAR1:      kp_gear1      <= reg_wdata;
                KP_TRACK:      kp_track      <= reg_wdata;
                GEAR_CYCLES: begin
                    gear0_cycles <= at_least_one(reg_wdata[7:0]);
                    gear1_cycles <= at_least_one(reg_wdata[15:8]);
                end
                WINDOWS: begin
                    window_fine   <= at_least_one(reg_wdata[7:0]);
                    window_coarse <= at_least_one(reg_wdata[15:8]);
                end
                WAITS: begin
                    bias_wait <= at_least_one(reg_wdata[7:0]);
                    dco_wait  <= at_least_one(reg_wdata[15:8]);
                end
                LOCK: begin
                    rise_state        <= reg_wdata[3:0];
                    state_tolerance   <= reg_wdata[6:4];
                    balance_tolerance <= reg_wdata[15:8];
                end
                LOCK_WINDOW: begin
                    lock_window   <= at_least_one(reg_wdata[7:0]);
                    ki_shift      <= reg_wdata[11:8];
                    preset_margin <= reg_wdata[15:12];
                end
                default: ;
            endcase
        end
    end

    // Restart and warm start are one-cycle strobes, never stored
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restart    <= 1'b0;
            warm_start <= 1'b0;
        end else begin
            restart    <= write_control && reg_wdata[1];
            warm_start <= write_control && reg_wdata[2];
        end
    end

    // ---------------------------------------------------------------- reads
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reg_rdata <= '0;
        else begin
            case (reg_addr)
                CONTROL:       reg_rdata <= {3'd0, hop_threshold, hop_gear1, dither_enable, manual_fine,
                                             manual_band, auto_restart, 2'b00, enable};
                MANUAL:        reg_rdata <= {1'b0, manual_fine_code, 3'd0, manual_band_code};
                WARM_BAND:     reg_rdata <= {1'b0, band_step, 3'd0, warm_band};
                WARM_INTEGRAL: reg_rdata <= warm_integral;
                KP_GEAR0:      reg_rdata <= kp_gear0;
                KP_GEAR1:      reg_rdata <= kp_gear1;
                KP_TRACK:      reg_rdata <= kp_track;
                GEAR_CYCLES:   reg_rdata <= {gear1_cycles, gear0_cycles};
                WINDOWS:       reg_rdata <= {window_coarse, window_fine};
                WAITS:         reg_rdata <= {dco_wait, bias_wait};
                LOCK:          reg_rdata <= {balance_tolerance, 1'b0, state_tolerance, rise_state};
                LOCK_WINDOW:   reg_rdata <= {preset_margin, ki_shift, lock_window};
                STATE:         reg_rdata <= {hop_count, index, 2'd0, gear, seq_state};
                BAND:          reg_rdata <= {1'b0, code, 1'b0, band_moves, band};
                INTEGRAL:      reg_rdata <= integral;
                STATUS:        reg_rdata <= status;
                default:       reg_rdata <= '0;
            endcase
        end
    end

endmodule
