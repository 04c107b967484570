// ============================================================================
// lesca_ctrl.sv  LESCA loop logic, top level
// ============================================================================
module lesca_ctrl (
    input  logic        clk_ref,
    input  logic        rst_n,
    input  logic        pd_early,
    input  logic [7:0]  div_state,
    output logic        bias_en,
    output logic        dco_en,
    output logic        div_rst_n,
    output logic [4:0]  band,
    output logic [63:0] fine,
    output logic        locked,
    output logic        lol,
    output logic        cal_fail,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata
);

    // ---------------------------------------------------------------- register fields
    logic        enable, restart, warm_start, auto_restart;
    logic        manual_band, manual_fine, dither_enable;
    logic [4:0]  manual_band_code, warm_band;
    logic [6:0]  manual_fine_code;
    logic [15:0] warm_integral, kp_gear0, kp_gear1, kp_track;
    logic [7:0]  gear0_cycles, gear1_cycles, window_fine, window_coarse;
    logic [7:0]  bias_wait, dco_wait, balance_tolerance, lock_window;
    logic [3:0]  rise_state, ki_shift;
    logic [2:0]  state_tolerance;
    logic [3:0]  preset_margin;
    logic [4:0]  hop_threshold;
    logic        hop_gear1;

    // ---------------------------------------------------------------- internal nets
    logic               rst_sync_n;
    logic               pd_sampled;

    // The captured decision is held in four flops, each driving one group of selects,
    // so that no copy drives more than about 40 loads in the half cycle it has. The
    // copies sample a decision that has settled for several ns, so they always agree.
    // keep stops synthesis from merging them.
    (* keep *) logic    pd_filter;
    (* keep *) logic    pd_level;
    (* keep *) logic    pd_lock;
    logic [3:0]         index;
    logic signed [3:0]  change;
    logic               slip, near_rise;
    logic               count_start, count_done;
    logic [7:0]         count_window;
    logic signed [11:0] count;
    logic               divide_start, divide_done;
    logic [25:0]        numerator, quotient;
    logic [11:0]        denominator;
    logic               div_run, modulate, flush;
    logic [4:0]         seq_band, band_level, band_stage;
    logic [1:0]         band_moves, gear;
    logic [15:0]        cal_level, pi_load_value, integral, kp;
    logic [15:0]        y_early, y_late, level_early, level_late;
    logic               pi_load, pi_update, pi_average, pi_shift, pi_long, at_rail, balanced, turned;
    logic               lock_clear, loss;
    logic [3:0]         seq_state;
    logic [6:0]         code;
    logic [7:0]         loss_count;
    logic [11:0]        band_step;
    logic [3:0]         hop_count;
    logic               hopping;

    // ---------------------------------------------------------------- reset synchroniser
    // Asserts at once and releases on the second rising edge, so that no flop sees
    // the release of rst_n inside its recovery window.
    lesca_sync reset_sync (
        .clk      (clk_ref),
        .rst_n    (rst_n),
        .async_in (1'b1),
        .sync_out (rst_sync_n)
    );

    // ---------------------------------------------------------------- falling-edge flops
    // The detector decision settles up to 260 ps after the reference edge, so it is
    // taken half a cycle later. div_rst_n is released on a falling edge so that the
    // first feedback edge lands within one 1.6 GHz period of the next rising edge.
    always_ff @(negedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            pd_sampled <= 1'b0;
            pd_filter  <= 1'b0;
            pd_level   <= 1'b0;
            pd_lock    <= 1'b0;
            div_rst_n  <= 1'b0;
        end else begin
            pd_sampled <= pd_early;
            pd_filter  <= pd_early;
            pd_level   <= pd_early;
            pd_lock    <= pd_early;
            div_rst_n  <= div_run;
        end
    end

    // ---------------------------------------------------------------- registers
    lesca_regs regs (
        .clk               (clk_ref),
        .rst_n             (rst_sync_n),
        .reg_addr          (reg_addr),
        .reg_wdata         (reg_wdata),
        .reg_we            (reg_we),
        .reg_rdata         (reg_rdata),
        .enable            (enable),
        .restart           (restart),
        .warm_start        (warm_start),
        .auto_restart      (auto_restart),
        .manual_band       (manual_band),
        .manual_fine       (manual_fine),
        .dither_enable     (dither_enable),
        .manual_band_code  (manual_band_code),
        .manual_fine_code  (manual_fine_code),
        .warm_band         (warm_band),
        .warm_integral     (warm_integral),
        .kp_gear0          (kp_gear0),
        .kp_gear1          (kp_gear1),
        .kp_track          (kp_track),
        .gear0_cycles      (gear0_cycles),
        .gear1_cycles      (gear1_cycles),
        .window_fine       (window_fine),
        .window_coarse     (window_coarse),
        .bias_wait         (bias_wait),
        .dco_wait          (dco_wait),
        .rise_state        (rise_state),
        .state_tolerance   (state_tolerance),
        .balance_tolerance (balance_tolerance),
        .lock_window       (lock_window),
        .ki_shift          (ki_shift),
        .preset_margin     (preset_margin),
        .hop_threshold     (hop_threshold),
        .hop_gear1         (hop_gear1),
        .seq_state         (seq_state),
        .gear              (gear),
        .index             (index),
        .band              (band),
        .band_moves        (band_moves),
        .integral          (integral),
        .code              (code),
        .band_step         (band_step[11:5]),
        .hop_count         (hop_count),
        .status            ({loss_count, 1'b0, pd_sampled, div_rst_n, dco_en, bias_en,
                             cal_fail, lol, locked})
    );

    // ---------------------------------------------------------------- divider state
    lesca_johnson johnson (
        .clk             (clk_ref),
        .rst_n           (rst_sync_n),
        .div_state       (div_state),
        .rise_state      (rise_state),
        .state_tolerance (state_tolerance),
        .index           (index),
        .change          (change),
        .slip            (slip),
        .near_rise       (near_rise)
    );

    lesca_count counter (
        .clk    (clk_ref),
        .rst_n  (rst_sync_n),
        .clear  (flush),
        .start  (count_start),
        .window (count_window),
        .change (change),
        .done   (count_done),
        .count  (count)
    );

    lesca_divide divider (
        .clk         (clk_ref),
        .rst_n       (rst_sync_n),
        .start       (divide_start),
        .numerator   (numerator),
        .denominator (denominator),
        .done        (divide_done),
        .quotient    (quotient)
    );

    // ---------------------------------------------------------------- sequencer
    lesca_seq seq (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .enable        (enable),
        .restart       (restart),
        .warm_start    (warm_start),
        .auto_restart  (auto_restart),
        .warm_band     (warm_band),
        .warm_integral (warm_integral),
        .bias_wait     (bias_wait),
        .dco_wait      (dco_wait),
        .window_fine   (window_fine),
        .window_coarse (window_coarse),
        .gear0_cycles  (gear0_cycles),
        .gear1_cycles  (gear1_cycles),
        .preset_margin (preset_margin),
        .hop_threshold (manual_band ? 5'd0 : hop_threshold),
        .hop_gear1     (hop_gear1),
        .loss          (loss),
        .at_rail       (at_rail),
        .balanced      (balanced),
        .turned        (turned),
        .locked        (locked),
        .integral      (integral),
        .count_start   (count_start),
        .count_window  (count_window),
        .count_done    (count_done),
        .count         (count),
        .divide_start  (divide_start),
        .numerator     (numerator),
        .denominator   (denominator),
        .divide_done   (divide_done),
        .quotient      (quotient),
        .bias_en       (bias_en),
        .dco_en        (dco_en),
        .div_run       (div_run),
        .band          (seq_band),
        .band_moves    (band_moves),
        .modulate      (modulate),
        .flush         (flush),
        .cal_level     (cal_level),
        .pi_load       (pi_load),
        .pi_load_value (pi_load_value),
        .pi_update     (pi_update),
        .pi_average    (pi_average),
        .pi_shift      (pi_shift),
        .pi_long       (pi_long),
        .gear          (gear),
        .lock_clear    (lock_clear),
        .cal_fail      (cal_fail),
        .state         (seq_state),
        .band_step     (band_step),
        .hop_count     (hop_count),
        .hopping       (hopping)
    );

    // ---------------------------------------------------------------- band
    // The band is delayed by the modulator's own latency, so that a band and an integral
    // loaded on the same edge reach the bank together
    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            band_level <= 5'd16;
            band_stage <= 5'd16;
        end else begin
            band_level <= seq_band;
            band_stage <= band_level;
        end
    end

    assign band = manual_band ? manual_band_code : band_stage;

    // ---------------------------------------------------------------- tracking entry
    // The tracking gear starts at half of kp_gear1 and halves its gain every 32 updates
    // until it reaches kp_track. Gear 1's limit cycle leaves the phase up to 5 ps off at
    // the shift and its mean up to a tenth of a unit off, which kp_track alone takes well
    // over a hundred cycles to remove.
    logic [2:0]  entry_halvings;
    logic [4:0]  entry_count;
    logic [15:0] entry_kp;
    logic        entering;

    assign entry_kp = kp_gear1 >> entry_halvings;
    assign entering = (gear == 2'd2) && (entry_kp > kp_track);

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            entry_halvings <= 3'd1;
            entry_count    <= '0;
        end else if (gear != 2'd2) begin
            entry_halvings <= 3'd1;
            entry_count    <= '0;
        end else if (pi_update && entering) begin
            entry_count <= entry_count + 5'd1;
            if (entry_count == 5'd31) entry_halvings <= entry_halvings + 3'd1;
        end
    end

    // ---------------------------------------------------------------- loop filter
    always_comb begin
        case (gear)
            2'd0:    kp = kp_gear0;
            2'd1:    kp = kp_gear1;
            default: kp = entering ? entry_kp : kp_track;
        endcase
    end

    lesca_pi pi (
        .clk        (clk_ref),
        .rst_n      (rst_sync_n),
        .clear      (flush),
        .load       (pi_load || warm_start),
        .load_value (warm_start ? warm_integral : pi_load_value),
        .update     (pi_update),
        .average    (pi_average),
        .shift      (pi_shift),
        .long_window (pi_long),
        .early      (pd_filter),
        .kp         (kp),
        .ki_shift   (ki_shift),
        .integral   (integral),
        .y_early    (y_early),
        .y_late     (y_late),
        .at_rail    (at_rail),
        .balanced   (balanced),
        .turned     (turned)
    );

    // ---------------------------------------------------------------- modulator
    always_comb begin
        if (manual_fine) begin
            level_early = {manual_fine_code, 9'd0};
            level_late  = {manual_fine_code, 9'd0};
        end else if (modulate) begin
            level_early = y_early;
            level_late  = y_late;
        end else begin
            level_early = cal_level;
            level_late  = cal_level;
        end
    end

    lesca_dsm dsm (
        .clk           (clk_ref),
        .rst_n         (rst_sync_n),
        .clear         (flush),
        .enable        (modulate && !manual_fine),
        .dither_enable (dither_enable),
        .early         (pd_level),
        .y_early       (level_early),
        .y_late        (level_late),
        .code          (code),
        .fine          (fine)
    );

    // ---------------------------------------------------------------- lock
    // The gears that follow a band hop keep the fault checks running and locked held
    lesca_lock lock (
        .clk               (clk_ref),
        .rst_n             (rst_sync_n),
        .clear             (lock_clear),
        .active            (pi_update && (gear == 2'd2 || hopping)),
        .hold              (hopping),
        .early             (pd_lock),
        .slip              (slip),
        .change            (change),
        .near_rise         (near_rise),
        .at_rail           (at_rail),
        .window            (lock_window),
        .balance_tolerance (balance_tolerance),
        .locked            (locked),
        .lol               (lol),
        .loss              (loss)
    );

    always_ff @(posedge clk_ref or negedge rst_sync_n) begin
        if (!rst_sync_n)                       loss_count <= '0;
        else if (loss && loss_count != 8'hFF) loss_count <= loss_count + 8'd1;
    end

endmodule
