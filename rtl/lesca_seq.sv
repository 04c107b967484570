// ============================================================================
// lesca_seq.sv  start-up sequencer, band search and fine preset
// ============================================================================
module lesca_seq (
    input  logic               clk,
    input  logic               rst_n,

    // ---------------------------------------------------------------- control
    input  logic               enable,
    input  logic               restart,
    input  logic               warm_start,
    input  logic               auto_restart,
    input  logic [4:0]         warm_band,
    input  logic [15:0]        warm_integral,
    input  logic [7:0]         bias_wait,
    input  logic [7:0]         dco_wait,
    input  logic [7:0]         window_fine,
    input  logic [7:0]         window_coarse,
    input  logic [7:0]         gear0_cycles,
    input  logic [7:0]         gear1_cycles,
    input  logic [3:0]         preset_margin,
    input  logic [4:0]         hop_threshold,
    input  logic               hop_gear1,
    input  logic               loss,
    input  logic               at_rail,
    input  logic               balanced,
    input  logic               turned,
    input  logic               locked,
    input  logic [15:0]        integral,

    // ---------------------------------------------------------------- frequency count and divider
    output logic               count_start,
    output logic [7:0]         count_window,
    input  logic               count_done,
    input  logic signed [11:0] count,
    output logic               divide_start,
    output logic [25:0]        numerator,
    output logic [11:0]        denominator,
    input  logic               divide_done,
    input  logic [25:0]        quotient,

    // ---------------------------------------------------------------- outputs
    output logic               bias_en,
    output logic               dco_en,
    output logic               div_run,
    output logic [4:0]         band,
    output logic [1:0]         band_moves,
    output logic               modulate,
    output logic               flush,
    output logic [15:0]        cal_level,
    output logic               pi_load,
    output logic [15:0]        pi_load_value,
    output logic               pi_update,
    output logic               pi_average,
    output logic               pi_shift,
    output logic               pi_long,
    output logic [1:0]         gear,
    output logic               lock_clear,
    output logic               cal_fail,
    output logic [3:0]         state,

    // ---------------------------------------------------------------- band hop
    output logic [11:0]        band_step,
    output logic [3:0]         hop_count,
    output logic               hopping
);

    // ---------------------------------------------------------------- states
    localparam logic [3:0] IDLE    = 4'd0;
    localparam logic [3:0] BIAS    = 4'd1;
    localparam logic [3:0] DCO     = 4'd2;
    localparam logic [3:0] SEARCH  = 4'd3;
    localparam logic [3:0] PRESET  = 4'd4;
    localparam logic [3:0] DIVIDE  = 4'd5;
    localparam logic [3:0] ACQUIRE = 4'd6;
    localparam logic [3:0] FAIL    = 4'd7;
    localparam logic [3:0] STEP    = 4'd8;

    // ---------------------------------------------------------------- constants, fine units in 7.9
    localparam logic [7:0]          SETTLE       = 8'd6;
    localparam logic [15:0]         MID_LEVEL    = 16'd16384;
    localparam logic [15:0]         LOW_LEVEL    = 16'd8192;
    localparam logic [15:0]         HIGH_LEVEL   = 16'd24576;
    localparam logic [1:0]          MID_POINT    = 2'd0;
    localparam logic [1:0]          LOW_POINT    = 2'd1;
    localparam logic [1:0]          HIGH_POINT   = 2'd2;
    localparam logic signed [27:0]  CODE_TOP     = 28'sd32768;
    localparam logic [11:0]         PLAN_STEP    = 12'd960;
    localparam logic [1:0]          HOP_UP       = 2'd1;
    localparam logic [1:0]          HOP_DOWN     = 2'd2;
    localparam logic [1:0]          RETRY_LIMIT  = 2'd2;
    localparam logic [1:0]          WINDOW_LIMIT = 2'd3;

    logic [7:0]          timer;
    logic                measuring;
    logic [2:0]          bit_index;
    logic                second_point;
    logic signed [11:0]  first_count;
    logic [4:0]          stored_band;
    logic [15:0]         stored_integral;
    logic [1:0]          acquire_step;
    logic                warm;
    logic                tracking;
    logic [1:0]          retries;
    logic [8:0]          gear_count;
    logic [1:0]          extra_windows;
    logic                hand_over;
    logic                fall_back;
    logic                fell_back;

    logic signed [12:0]  spread;
    logic [11:0]         first_magnitude;
    logic signed [27:0]  target;
    logic signed [27:0]  code_floor;
    logic signed [27:0]  code_ceiling;
    logic                target_low;
    logic                target_high;
    logic [1:0]          cal_point;
    logic                averaging;
    logic [8:0]          gear_length;
    logic [8:0]          gear_left;
    logic [8:0]          window_top;
    logic [11:0]         step_count;
    logic [1:0]          hop_move;
    logic [15:0]         hop_high, hop_low;
    logic [16:0]         integral_up, integral_down;
    logic [15:0]         hop_up_value, hop_down_value;
    logic                hop_up, hop_down;

    // ---------------------------------------------------------------- secant arithmetic
    // The counter holds its last count, so both operands stay put while the divider runs
    assign spread          = 13'(first_count) - 13'(count);
    assign first_magnitude = first_count[11] ? 12'(-first_count) : 12'(first_count);
    assign numerator       = (state == STEP) ? {step_count, 14'd0} : {first_magnitude, 14'd0};
    assign denominator     = (spread > 13'sd4095) ? 12'd4095 : spread[11:0];
    assign target          = first_count[11] ? 28'sd8192 - $signed({2'b00, quotient})
                                             : 28'sd8192 + $signed({2'b00, quotient});
    assign code_floor      = signed'({15'd0, preset_margin, 9'd0});
    assign code_ceiling    = CODE_TOP - code_floor;
    assign target_low      = target < code_floor;
    assign target_high     = target > code_ceiling;

    // ---------------------------------------------------------------- outputs
    assign bias_en      = (state != IDLE);
    assign dco_en       = (state != IDLE) && (state != BIAS);
    assign modulate     = (state == ACQUIRE) || (warm && (state == BIAS || state == DCO));
    assign div_run      = (state == ACQUIRE) ? (acquire_step >= 2'd2)
                                             : (state >= SEARCH);
    assign pi_update    = (state == ACQUIRE) && (acquire_step == 2'd3);
    assign count_window = (state == SEARCH && bit_index >= 3'd3) ? window_coarse : window_fine;
    assign cal_fail     = (state == FAIL);
    assign cal_level    = (cal_point == LOW_POINT)  ? LOW_LEVEL  :
                          (cal_point == HIGH_POINT) ? HIGH_LEVEL : MID_LEVEL;
    assign pi_load_value = stored_integral;

    // ---------------------------------------------------------------- restart flush
    // Every restart clears the averaging sum, the modulator and the counters on the
    // edge that takes the restart, ahead of the reloaded integral
    assign flush = !enable || restart || warm_start || (state == ACQUIRE && loss && auto_restart);

    // ---------------------------------------------------------------- band hop
    // Band step S is held in 7.5, so the integral moves by {S, 4'b0} in 7.9
    assign hop_high       = {7'd64 - {2'b00, hop_threshold}, 9'd0};
    assign hop_low        = {2'd0, hop_threshold, 9'd0};
    assign integral_up    = {1'b0, integral} + {1'b0, band_step, 4'd0};
    assign integral_down  = {1'b0, integral} - {1'b0, band_step, 4'd0};
    assign hop_up_value   = integral_down[16] ? 16'd0 : integral_down[15:0];
    assign hop_down_value = (integral_up > 17'd32768) ? 16'd32768 : integral_up[15:0];
    assign tracking       = (state == ACQUIRE) && (acquire_step == 2'd3) && (gear == 2'd2) && locked &&
                            (hop_threshold != 5'd0) && (band_step != 12'd0);
    assign hop_up         = tracking && (integral >= hop_high) && (band != 5'd31);
    assign hop_down       = tracking && (integral <= hop_low) && (band != 5'd0);

    // ---------------------------------------------------------------- gear averaging window
    // The updates before the last one of a gear are summed, 16 in gear 0 and 32 in
    // gear 1, and the last one loads their mean. Gear 1 runs its 32-update window after
    // its own gear1_cycles. A gear shorter than 17 updates keeps its integral at the
    // shift and has no window.
    assign averaging   = (gear == 2'd0) ? (gear0_cycles >= 8'd17) : (gear1_cycles >= 8'd17);
    assign window_top  = (gear == 2'd1) ? 9'd33 : 9'd17;
    assign gear_length = (gear == 2'd0) ? {1'b0, gear0_cycles} :
                         averaging      ? {1'b0, gear1_cycles} + 9'd33 : {1'b0, gear1_cycles};
    assign gear_left   = gear_length - gear_count;
    assign pi_average  = pi_update && (gear != 2'd2) && averaging &&
                         (gear_left <= window_top) && (gear_left >= 9'd2);
    assign pi_shift    = pi_update && (gear != 2'd2) && averaging && (gear_left <= 9'd1) &&
                         (gear == 2'd0 || hand_over);
    assign pi_long     = (gear == 2'd1);

    // ---------------------------------------------------------------- hand-over to tracking
    // Gear 1 hands over only after a window whose early and late counts differ by 6 or
    // less and whose decisions change sign at least twice. A window taken while the phase
    // still pulls in leaves the mean a tenth of a unit or more off, which the tracking Ki
    // of 1/512 unit a cycle turns into several ps of one-sided error, and a window about
    // the first crossing after a long pull-in can be balanced with the integral a unit or
    // more wound up. An unbalanced window is followed by another, up to WINDOW_LIMIT more.
    // If the decisions have still not turned after the last one, as after a warm start
    // whose release left several hundred ps, acquisition goes back to gear 0, once and
    // never at a rail. Otherwise the mean is taken anyway, so that the loss checks of
    // tracking still run at a rail.
    assign fall_back = (gear1_cycles >= 8'd17) && (extra_windows == WINDOW_LIMIT) && !turned &&
                       !at_rail && !fell_back;
    assign hand_over = (gear1_cycles < 8'd17) || (balanced && turned) ||
                       ((extra_windows == WINDOW_LIMIT) && !fall_back);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state           <= IDLE;
            timer           <= '0;
            measuring       <= 1'b0;
            bit_index       <= '0;
            second_point    <= 1'b0;
            first_count     <= '0;
            stored_band     <= 5'd16;
            stored_integral <= MID_LEVEL;
            band            <= 5'd16;
            band_moves      <= '0;
            cal_point       <= MID_POINT;
            acquire_step    <= '0;
            warm            <= 1'b0;
            retries         <= '0;
            gear            <= 2'd0;
            gear_count      <= '0;
            extra_windows   <= '0;
            fell_back       <= 1'b0;
            count_start     <= 1'b0;
            divide_start    <= 1'b0;
            pi_load         <= 1'b0;
            lock_clear      <= 1'b1;
            step_count      <= '0;
            band_step       <= PLAN_STEP;
            hop_count       <= '0;
            hopping         <= 1'b0;
            hop_move        <= '0;
        end else begin
            count_start  <= 1'b0;
            divide_start <= 1'b0;
            pi_load      <= 1'b0;
            lock_clear   <= 1'b0;
            hop_move     <= '0;
            if (gear != 2'd1) extra_windows <= '0;
            // One return to gear 0 an acquisition
            if (state != ACQUIRE || pi_load) fell_back <= 1'b0;

            if (!enable) begin
                state      <= IDLE;
                warm       <= 1'b0;
                measuring  <= 1'b0;
                gear       <= 2'd0;
                gear_count <= '0;
                lock_clear <= 1'b1;
                hopping    <= 1'b0;
            end else if (restart) begin
                state      <= BIAS;
                timer      <= bias_wait;
                warm       <= 1'b0;
                retries    <= '0;
                measuring  <= 1'b0;
                gear       <= 2'd0;
                gear_count <= '0;
                lock_clear <= 1'b1;
                hopping    <= 1'b0;
                hop_count  <= '0;
            end else if (warm_start) begin

                // ------------------------------------------------------------ warm start
                // The integral is loaded from the register on this edge, outside the
                // sequencer, so band and fine code reach the bank together two edges
                // later. The bias wait is held to at least those 2 cycles, so that the
                // DCO starts at the warm codes. Acquisition then starts in gear 1.
                state           <= BIAS;
                timer           <= (bias_wait < 8'd2) ? 8'd2 : bias_wait;
                warm            <= 1'b1;
                retries         <= '0;
                measuring       <= 1'b0;
                stored_band     <= warm_band;
                stored_integral <= warm_integral;
                band            <= warm_band;
                band_moves      <= '0;
                gear            <= 2'd0;
                gear_count      <= '0;
                lock_clear      <= 1'b1;
                hopping         <= 1'b0;
            end else begin
                case (state)

                    // -------------------------------------------------------- start-up waits
                    IDLE: begin
                        state <= BIAS;
                        timer <= bias_wait;
                    end

                    BIAS: begin
                        if (timer <= 8'd1) begin
                            state <= DCO;
                            timer <= dco_wait;
                        end else timer <= timer - 8'd1;
                    end

                    // A warm start releases the divider on the falling edge after the
                    // wait and runs gear 1 from the first decision that follows
                    DCO: begin
                        if (timer > 8'd1) timer <= timer - 8'd1;
                        else if (warm) begin
                            state        <= ACQUIRE;
                            warm         <= 1'b0;
                            acquire_step <= 2'd2;
                            gear         <= 2'd1;
                            gear_count   <= '0;
                        end else begin
                            state      <= SEARCH;
                            band       <= 5'b10000;
                            band_moves <= '0;
                            bit_index  <= 3'd4;
                            cal_point  <= MID_POINT;
                            timer      <= SETTLE;
                            measuring  <= 1'b0;
                            lock_clear <= 1'b1;
                        end
                    end

                    // -------------------------------------------------------- band search
                    // A bit is kept when the DCO is at or above the target, because
                    // more capacitance lowers the frequency.
                    SEARCH: begin
                        if (!measuring) begin
                            if (timer <= 8'd1) begin
                                count_start <= 1'b1;
                                measuring   <= 1'b1;
                            end else timer <= timer - 8'd1;
                        end else if (count_done) begin
                            measuring <= 1'b0;
                            timer     <= SETTLE;
                            if (bit_index == 3'd1) first_count <= count;
                            if (bit_index == 3'd0) begin
                                step_count   <= spread[12] ? 12'(-spread) : spread[11:0];
                                band         <= (count < 0) ? band & 5'b11110 : band;
                                state        <= PRESET;
                                cal_point    <= LOW_POINT;
                                second_point <= 1'b0;
                            end else begin
                                band      <= ((count < 0) ? band & ~(5'd1 << bit_index) : band)
                                             | (5'd1 << (bit_index - 3'd1));
                                bit_index <= bit_index - 3'd1;
                            end
                        end
                    end

                    // -------------------------------------------------------- fine preset
                    PRESET: begin
                        if (!measuring) begin
                            if (timer <= 8'd1) begin
                                count_start <= 1'b1;
                                measuring   <= 1'b1;
                            end else timer <= timer - 8'd1;
                        end else if (count_done) begin
                            measuring <= 1'b0;
                            timer     <= SETTLE;
                            if (!second_point) begin
                                first_count    <= count;
                                second_point   <= 1'b1;
                                cal_point      <= HIGH_POINT;
                            end else if (spread <= 0) begin
                                state <= FAIL;
                            end else begin
                                state        <= DIVIDE;
                                divide_start <= 1'b1;
                            end
                        end
                    end

                    // Secant through the two counts: code = 16 + 32 * n1 / (n1 - n2)
                    DIVIDE: begin
                        if (divide_done) begin
                            if (target_low && band != 5'd0 && band_moves != 2'd2) begin
                                band         <= band - 5'd1;
                                band_moves   <= band_moves + 2'd1;
                                state        <= PRESET;
                                cal_point    <= LOW_POINT;
                                second_point <= 1'b0;
                                timer        <= SETTLE;
                            end else if (target_high && band != 5'd31 && band_moves != 2'd2) begin
                                band         <= band + 5'd1;
                                band_moves   <= band_moves + 2'd1;
                                state        <= PRESET;
                                cal_point    <= LOW_POINT;
                                second_point <= 1'b0;
                                timer        <= SETTLE;
                            end else if ((band == 5'd0 && target < 0) ||
                                         (band == 5'd31 && target > CODE_TOP)) begin
                                state <= FAIL;
                            end else begin
                                state           <= STEP;
                                divide_start    <= 1'b1;
                                stored_band     <= band;
                                stored_integral <= (target < 0) ? 16'd0 :
                                                   (target > CODE_TOP) ? 16'd32768 : target[15:0];
                            end
                        end
                    end

                    // Band step in fine units, S = 32 * (c1 - c0) / (n1 - n2), from the last two
                    // search counts (adjacent bands, code 32) and the two preset counts
                    STEP: begin
                        if (divide_done) begin
                            state        <= ACQUIRE;
                            band_step    <= (quotient > 26'd32768) ? 12'd2048 : quotient[15:4];
                            pi_load      <= 1'b1;
                            acquire_step <= '0;
                            gear         <= 2'd0;
                            gear_count   <= '0;
                            hopping      <= 1'b0;
                        end
                    end

                    // -------------------------------------------------------- fine acquisition
                    // The divider is held in reset for two cycles and released on the falling
                    // edge after step 2. The filter starts in step 3, with the first decision
                    // taken after the release.
                    ACQUIRE: begin

                        // The band follows the hop decision by one cycle, on the edge that
                        // loads the new integral
                        if (hop_move == HOP_UP)        band <= band + 5'd1;
                        else if (hop_move == HOP_DOWN) band <= band - 5'd1;

                        // The preset follows the integral in tracking and while locked, so
                        // that a restart starts where the loop last tracked. A drifting loop
                        // that loses lock therefore gains ground on every pass.
                        if ((locked || gear == 2'd2) && !loss && pi_update && hop_move == '0 && !pi_load)
                            stored_integral <= integral;

                        // An integral at its rail means the band no longer reaches the target,
                        // typically after temperature drift, so the whole calibration is
                        // repeated. Other losses reload the stored band and preset. lol stays
                        // set until the next lock.
                        // Losses that follow one another with no lock between them mean
                        // that the stored band is wrong, as after a warm start in the wrong
                        // band whose integral never reaches a rail, so the third repeats
                        // the band search too.
                        if (locked) retries <= '0;

                        if (loss && auto_restart && (at_rail || retries == RETRY_LIMIT)) begin
                            retries    <= '0;
                            state      <= SEARCH;
                            band       <= 5'b10000;
                            band_moves <= '0;
                            bit_index  <= 3'd4;
                            cal_point  <= MID_POINT;
                            timer      <= SETTLE;
                            measuring  <= 1'b0;
                            gear       <= 2'd0;
                            gear_count <= '0;
                            hopping    <= 1'b0;
                        end else if (loss && auto_restart) begin
                            retries      <= retries + 2'd1;
                            band         <= stored_band;
                            pi_load      <= 1'b1;
                            acquire_step <= '0;
                            gear         <= 2'd0;
                            gear_count   <= '0;
                            hopping      <= 1'b0;
                        end else if (acquire_step != 2'd3) begin
                            acquire_step <= acquire_step + 2'd1;
                        end else if (gear == 2'd0) begin
                            if (gear_count + 9'd1 >= gear_length) begin
                                gear       <= 2'd1;
                                gear_count <= '0;
                            end else gear_count <= gear_count + 9'd1;
                        end else if (gear == 2'd1) begin
                            if (gear_count + 9'd1 >= gear_length && hand_over) begin
                                gear       <= 2'd2;
                                gear_count <= '0;
                                hopping    <= 1'b0;
                            end else if (gear_count + 9'd1 >= gear_length && fall_back) begin
                                gear       <= 2'd0;
                                gear_count <= '0;
                                fell_back  <= 1'b1;
                            end else if (gear_count + 9'd1 >= gear_length) begin
                                gear_count    <= gear_length - 9'd33;
                                extra_windows <= extra_windows + 2'd1;
                            end else gear_count <= gear_count + 9'd1;

                        // ------------------------------------------------------------ band hop
                        // Only in lock. A hop past band 0 or 31 is refused and the rail rule
                        // above takes over. Recovery starts in gear 0 because gear 1 alone
                        // loses lock when S is more than about 3 units off.
                        end else if (hop_up || hop_down) begin
                            hop_move        <= hop_up ? HOP_UP : HOP_DOWN;
                            stored_band     <= hop_up ? band + 5'd1 : band - 5'd1;
                            stored_integral <= hop_up ? hop_up_value : hop_down_value;
                            pi_load         <= 1'b1;
                            gear            <= hop_gear1 ? 2'd1 : 2'd0;
                            gear_count      <= '0;
                            hopping         <= 1'b1;
                            hop_count       <= (hop_count == 4'd15) ? hop_count : hop_count + 4'd1;
                        end
                    end

                    // Calibration failed: hold until a restart
                    FAIL: ;

                    default: state <= IDLE;
                endcase
            end
        end
    end

endmodule
