// ============================================================================
// tb_loop.sv  lesca_ctrl closed around the behavioural loop model
// ============================================================================
`timescale 1ps/1fs
module tb_loop;

    logic        clk_ref = 0;
    logic        rst_n = 0;
    logic        pd_early;
    logic [7:0]  div_state;
    logic        bias_en, dco_en, div_rst_n, locked, lol, cal_fail;
    logic [4:0]  band;
    logic [63:0] fine;
    logic [3:0]  reg_addr = 4'hF;
    logic [15:0] reg_wdata = 0;
    logic        reg_we = 0;
    logic [15:0] reg_rdata;
    int          failures = 0;
    string       name;

    lesca_ctrl dut (.*);

    loop_model model (
        .clk_ref   (clk_ref),
        .dco_en    (dco_en),
        .div_rst_n (div_rst_n),
        .band      (band),
        .fine      (fine),
        .div_state (div_state),
        .pd_early  (pd_early)
    );

    always #5000 clk_ref = ~clk_ref;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s at %0t ps", name, what, $time);
        end
    endtask

    // ---------------------------------------------------------------- divider reset edge
    // Every change of div_rst_n must come from the falling edge of clk_ref. The first
    // value out of x and a fall with the internal reset asserted come from the reset,
    // which asserts asynchronously.
    int   releases = 0;
    logic last_div_rst_n = 1'bx;
    always @(div_rst_n) begin
        if (!$isunknown(last_div_rst_n) && dut.rst_sync_n !== 1'b0) begin
            check(!clk_ref && ($time % 10000) == 0,
                  $sformatf("div_rst_n moved at %0t ps, not on a falling edge", $time));
            if (div_rst_n) releases++;
        end
        last_div_rst_n = div_rst_n;
    end

    // Registers take writes from the third rising edge after rst_n rises
    task automatic wait_reset_release();
        repeat (2) @(posedge clk_ref);
        #1;
        check(dut.rst_sync_n === 1'b1, "internal reset not released after two edges");
    endtask

    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk_ref);
        reg_addr = address; reg_wdata = value; reg_we = 1;
        @(negedge clk_ref);
        reg_we = 0; reg_addr = 4'hF;
    endtask

    // Read data is registered, so it is taken one cycle after the address
    task automatic read_register(input logic [3:0] address, output logic [15:0] value);
        @(negedge clk_ref);
        reg_addr = address;
        @(negedge clk_ref);
        value    = reg_rdata;
        reg_addr = 4'hF;
    endtask

    // ---------------------------------------------------------------- run and observe
    real lock_time_us, worst_error_ps, mean_hz;
    int  lock_rises;

    task automatic observe(input int cycles);
        int  tail;
        real total_hz;
        lock_time_us   = -1.0;
        lock_rises     = 0;
        worst_error_ps = 0.0;
        total_hz       = 0.0;
        tail           = 0;
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk_ref);
            #1;
            if (locked && lock_time_us < 0.0) begin
                lock_time_us = $realtime / 1.0e6;
                lock_rises++;
            end
            if (!locked) lock_time_us = -1.0;
            if (k >= cycles - 200) begin
                total_hz += model.frequency_hz;
                tail++;
                if (model.phase_error_ps > worst_error_ps) worst_error_ps = model.phase_error_ps;
                if (-model.phase_error_ps > worst_error_ps) worst_error_ps = -model.phase_error_ps;
            end
        end
        mean_hz = total_hz / tail;
        $display("%s: band %0d code %0d locked %0d lol %0d cal_fail %0d lock %.2f us mean %.4f GHz error %.1f ps",
                 name, band, $countones(fine), locked, lol, cal_fail, lock_time_us,
                 mean_hz / 1.0e9, worst_error_ps);
    endtask

    // Locked at 3.2 GHz with the feedback rising edge at the reference edge
    task automatic expect_lock(input real limit_us);
        check(locked && !lol && !cal_fail, "not locked");
        check(lock_time_us > 0.0 && lock_time_us < limit_us, $sformatf("lock time %.2f us", lock_time_us));
        check(mean_hz > 3.1995e9 && mean_hz < 3.2005e9, $sformatf("mean frequency %.4f GHz", mean_hz / 1.0e9));
        check(worst_error_ps < 20.0, $sformatf("phase error %.1f ps", worst_error_ps));
    endtask

    // ---------------------------------------------------------------- frequency step during the search
    // Raising the DCO by 27 MHz while the bands are searched leaves the preset at
    // code 5 in band 16 once the step is removed.
    bit  search_step = 0;
    real plan_top_hz;

    always @(posedge clk_ref) if (search_step)
        model.top_hz = plan_top_hz + ((dut.seq_state == 4'd3) ? 27.0e6 : 0.0);

    // ---------------------------------------------------------------- slow drift
    // Ramps the tank down by drift_hz over the given cycles and watches every restart
    int  rail_losses, other_losses, searches_after_rail, lock_drops, lol_rises;
    real drift_error_ps;

    task automatic drift(input real drift_hz, input int cycles);
        real        start_hz;
        bit         was_locked;
        logic [4:0] start_band;
        start_hz            = model.top_hz;
        start_band          = band;
        rail_losses         = 0;
        other_losses        = 0;
        searches_after_rail = 0;
        lock_drops          = 0;
        lol_rises           = 0;
        drift_error_ps      = 0.0;
        was_locked          = locked;
        for (int k = 1; k <= cycles; k++) begin
            @(posedge clk_ref);
            model.top_hz = start_hz - drift_hz * k / cycles;
            #1;
            check(!cal_fail, "cal_fail during drift");
            if (was_locked && !locked) lock_drops++;
            if (dut.loss) lol_rises++;
            if (locked && model.phase_error_ps > drift_error_ps)  drift_error_ps = model.phase_error_ps;
            if (locked && -model.phase_error_ps > drift_error_ps) drift_error_ps = -model.phase_error_ps;
            was_locked = locked;
            if (dut.loss && dut.at_rail) begin
                rail_losses++;
                @(posedge clk_ref); #1;
                if (dut.seq_state == 4'd3) searches_after_rail++;
            end
            else if (dut.loss) other_losses++;
        end
        $display("%s: drift %.1f MHz over %0d cycles, %0d rail losses, %0d band searches after them, %0d other losses, %0d lock drops",
                 name, drift_hz / 1.0e6, cycles, rail_losses, searches_after_rail, other_losses, lock_drops);
        $display("%s: worst phase error in lock %.1f ps", name, drift_error_ps);
        check(searches_after_rail == rail_losses, "a rail loss did not restart the band search");
        check(lock_drops == 0 || searches_after_rail > 0 || band != start_band,
              "lock dropped with no band search or hop");
    endtask

    // Locked at 3.2 GHz at the end of a run, wherever the lock began
    task automatic expect_final_lock();
        check(locked && !lol && !cal_fail, "not locked at the end");
        check(mean_hz > 3.1995e9 && mean_hz < 3.2005e9, $sformatf("mean frequency %.4f GHz", mean_hz / 1.0e9));
        check(worst_error_ps < 20.0, $sformatf("phase error %.1f ps", worst_error_ps));
    endtask

    // ---------------------------------------------------------------- band hop
    // Band step S in whole units from WARM_BAND and the hop count from STATE
    int step_units, hops;

    task automatic read_hop_fields();
        logic [15:0] value;
        read_register(4'h2, value);
        step_units = value[14:8];
        read_register(4'hC, value);
        hops = value[15:12];
        $display("%s: band step %0d units, %0d hops", name, step_units, hops);
    endtask

    // Drift toward a rail from a preset near the window edge: one hop, lock held throughout
    task automatic hop_trial(input real drift_hz, input logic [4:0] start_band);
        logic [15:0] value;
        wait_reset_release();
        if (name == "hop_gear1") write_register(4'h0, 16'h06C9);
        observe(2500);
        expect_lock(20.0);
        search_step = 0;
        check(band == start_band, $sformatf("calibrated in band %0d", band));
        check(dut.integral < 16'd8192 || dut.integral > 16'd24576,
              $sformatf("preset %.2f units not near the window edge", dut.integral / 512.0));
        read_register(4'h0, value);
        check(value[12:8] == 5'd6, $sformatf("hop threshold reads %0d", value[12:8]));
        check(value[7] == (name == "hop_gear1"), "gear 1 recovery bit");
        read_hop_fields();
        check(step_units >= 26 && step_units <= 34, "band step far from the model's 29.8 units");
        check(hops == 0, "hop before the drift");
        drift(drift_hz, 20000);
        check(lock_drops == 0 && lol_rises == 0 && rail_losses == 0 && other_losses == 0,
              "lock lost across the hop");
        read_hop_fields();
        check(hops == 1, "exactly one hop expected");
        check(band == ((drift_hz < 0.0) ? start_band + 5'd1 : start_band - 5'd1),
              $sformatf("band %0d after the drift", band));
        observe(5000);
        expect_final_lock();
    endtask

    // ---------------------------------------------------------------- reset release
    // rst_n asserts at a random point and releases at a random phase of clk_ref.
    // The sequencer must leave idle on the third rising edge after the release.
    int seed = 11;

    task automatic reset_trial(input int release_ps);
        logic [79:0] outputs;
        int          bias_edge, dco_edge, search_edge;

        #($urandom(seed) % 10000);
        rst_n = 0;
        #1;
        check(dut.rst_sync_n === 1'b0, "internal reset not asserted at once");
        check(!bias_en && !dco_en && !div_rst_n && !locked && !lol && !cal_fail &&
              band == 5'd16 && fine == {32'd0, 32'hFFFF_FFFF}, "outputs not at reset values");
        repeat (1 + $urandom(seed) % 3) @(posedge clk_ref);

        #(release_ps);
        rst_n       = 1;
        bias_edge   = -1;
        dco_edge    = -1;
        search_edge = -1;
        for (int k = 1; k <= 90; k++) begin
            @(posedge clk_ref); #1;
            outputs = {bias_en, dco_en, div_rst_n, locked, lol, cal_fail, band, fine, reg_rdata};
            check(!$isunknown(outputs), $sformatf("unknown output %0d edges after release", k));
            check(dut.rst_sync_n === (k >= 2), $sformatf("internal reset %b at edge %0d", dut.rst_sync_n, k));
            if (bias_en && bias_edge < 0)                  bias_edge = k;
            if (dco_en && dco_edge < 0)                    dco_edge = k;
            if (dut.seq_state == 4'd3 && search_edge < 0) search_edge = k;
        end
        check(bias_edge == 3 && dco_edge == 53 && search_edge == 83,
              $sformatf("release at %0d ps: bias_en at edge %0d, dco_en at %0d, search at %0d",
                        release_ps, bias_edge, dco_edge, search_edge));
    endtask


    // ---------------------------------------------------------------- integral guard
    // Watches the integral and the fine code on every edge: the integral never beyond
    // 64 units and never moving more than 2 units in one edge
    real worst_step_units;
    int  beyond_top;

    task automatic guard(input int cycles);
        int  previous, present;
        real step;
        worst_step_units = 0.0;
        beyond_top       = 0;
        previous         = int'(dut.integral);
        for (int k = 0; k < cycles; k++) begin
            @(posedge clk_ref); #1;
            present = int'(dut.integral);
            if (present > 32768 || $countones(fine) > 64) beyond_top++;
            step = (present - previous) / 512.0;
            if (step < 0.0) step = -step;
            if (step > worst_step_units) worst_step_units = step;
            previous = present;
        end
        $display("%s: largest integral step %.3f units, %0d edges beyond 64 units", name, worst_step_units, beyond_top);
        check(beyond_top == 0, "integral or fine code beyond 64 units");
        check(worst_step_units <= 2.0, $sformatf("integral step of %.3f units", worst_step_units));
    endtask

    // ---------------------------------------------------------------- forced slip
    // Four divide-by-2 edges are swallowed, so the divider state lags by four
    task automatic force_slip(output int loss_edge);
        model.swallow = 4;
        loss_edge = -1;
        for (int k = 0; k < 10 && loss_edge < 0; k++) begin
            @(posedge clk_ref); #1;
            if (dut.loss) loss_edge = k;
        end
        check(loss_edge >= 0, "forced slip raised no loss");
    endtask

    // ---------------------------------------------------------------- rail run
    // Warm start with auto-restart off, and a DCO that needs a code 2 units beyond the
    // rail. The first feedback edge is placed so that gear 1 drives toward the rail.
    task automatic rail_trial(input logic [15:0] start, input logic [15:0] rail);
        int  rail_edge, code, previous, largest;
        wait_reset_release();
        write_register(4'h9, 16'h0202);
        write_register(4'h2, 16'd16);
        write_register(4'h3, start);
        write_register(4'h0, 16'h0045);
        rail_edge = -1;
        largest   = 0;
        previous  = -1;
        for (int k = 0; k < 8000; k++) begin
            @(posedge clk_ref); #1;
            code = $countones(fine);
            check(dut.integral <= 16'd32768 && code <= 64, "beyond 64 units");
            if (rail_edge < 0 && dut.integral == rail) rail_edge = k;
            if (rail_edge >= 0 && dut.gear == 2'd2) begin
                check((rail == 0) ? code <= 3 : code >= 61, $sformatf("code %0d away from the rail", code));
                if (previous >= 0 && (code - previous > largest)) largest = code - previous;
                if (previous >= 0 && (previous - code > largest)) largest = previous - code;
            end
            previous = code;
        end
        $display("%s: rail reached at edge %0d, largest fine step there %0d units, integral %.3f, lol %0d",
                 name, rail_edge, largest, dut.integral / 512.0, lol);
        check(rail_edge >= 0, "integral never reached the rail");
        check(largest <= 2, $sformatf("fine step of %0d units at the rail", largest));
        check(lol && !locked && !cal_fail, "rail not reported as a loss");
        check(dut.seq_state == 4'd6, "sequencer left acquisition with auto-restart off");
    endtask

    // ---------------------------------------------------------------- cases
    // Band 16 at code 30 hits 3.2 GHz with the default plan
    localparam real NOMINAL_TOP = 3.2e9 + 16 * 19.35e6 + 30 * 0.65e6;

    initial begin
        if (!$value$plusargs("case=%s", name)) name = "cold";
        if (name == "carry")
            model.top_hz = 3.2e9 + 16 * 19.35e6 + 2 * 0.65e6;
        else if (name == "fast_table") begin
            model.band_step_hz = 22.0e6;
            model.unit_hz      = 0.55e6;
            model.top_hz       = 3.2e9 + 9 * 22.0e6 + 40 * 0.55e6;
        end
        else if (name == "cold_early" || name == "cold_late") begin
            model.top_hz            = NOMINAL_TOP;
            model.set_release_error = 1;
            model.release_error_ps  = (name == "cold_early") ? -620.0 : 620.0;
        end
        else if (name == "reach_band0")   model.top_hz = 3.205e9;
        else if (name == "fail_low")      model.top_hz = 3.19e9;
        else if (name == "fail_low_far")  model.top_hz = 3.16e9;
        else if (name == "fail_high")     model.top_hz = 3.21e9 + 31 * 19.35e6 + 64 * 0.65e6;
        else if (name == "fail_high_far") model.top_hz = 3.24e9 + 31 * 19.35e6 + 64 * 0.65e6;
        else if (name == "hop_up" || name == "hop_gear1" || name == "slip_post_hop")
            model.top_hz = NOMINAL_TOP + 20 * 0.65e6;
        else if (name == "hop_down") begin
            plan_top_hz  = NOMINAL_TOP - 16 * 0.65e6;
            model.top_hz = plan_top_hz;
            search_step  = 1;
        end
        else if (name == "hop_clamp") begin
            plan_top_hz  = 3.2e9 + 19.35e6 + 14 * 0.65e6;
            model.top_hz = plan_top_hz;
            search_step  = 1;
        end
        else if (name == "preset5" || name == "preset5_margin4" || name == "drift_preset5") begin
            plan_top_hz  = NOMINAL_TOP - 25 * 0.65e6;
            model.top_hz = plan_top_hz;
            search_step  = 1;
        end
        else                              model.top_hz = NOMINAL_TOP;

        #12345;
        rst_n = 1;

        // ------------------------------------------------------------ cold starts
        if (name == "cold" || name == "cold_early" || name == "cold_late" || name == "carry" ||
            name == "fast_table" || name == "reach_band0") begin
            observe(2500);
            expect_lock(20.0);
            check(releases == 2, $sformatf("%0d divider releases", releases));
            if (name == "reach_band0") check(band == 0, "band 0 expected");
            if (name != "carry" && name != "fast_table" && name != "reach_band0")
                check(band == 16, "band 16 expected");
        end

        else if (name == "fail_low" || name == "fail_low_far" || name == "fail_high" || name == "fail_high_far") begin
            observe(2500);
            check(cal_fail && !locked, "calibration failure not flagged");
            check(band == ((name == "fail_low" || name == "fail_low_far") ? 0 : 31),
                  $sformatf("failed at band %0d", band));
        end

        // ------------------------------------------------------------ warm starts
        // warm_lock_110 holds the lock rise to the 110 cycles of the transistor-run plan,
        // which gear 1 with its averaging window cannot meet
        else if (name == "warm" || name == "warm_lock_110") begin
            model.top_hz            = NOMINAL_TOP;
            model.set_release_error = 1;
            model.release_error_ps  = 30.0;
            wait_reset_release();
            write_register(4'h9, 16'h0202);
            write_register(4'h2, 16'd16);
            write_register(4'h3, 16'd15360);
            write_register(4'h0, 16'h004D);
            repeat (3) @(posedge clk_ref);
            #1;
            check(band == 5'd16 && $countones(fine) == 30, "warm codes not on the bank");
            check(dut.integral == 16'd15360, "warm integral not loaded");
            check(dut.dither_enable && dut.auto_restart, "warm start cleared a control bit");
            @(posedge div_rst_n);
            @(posedge clk_ref); #1;
            check(dco_en && bias_en, "enables at the release");
            check(dut.gear == 2'd1, $sformatf("warm start in gear %0d", dut.gear));
            begin
                int gear_shift, lock_rise;
                gear_shift = -1; lock_rise = -1;
                for (int k = 0; k < 200; k++) begin
                    @(posedge clk_ref); #1;
                    if (dut.gear == 2'd0) check(0, "gear 0 seen in warm start");
                    if (dut.gear == 2'd2 && gear_shift < 0) gear_shift = k;
                    if (locked && lock_rise < 0) lock_rise = k;
                end
                $display("warm: gear shift at cycle %0d, lock at cycle %0d", gear_shift, lock_rise);
                // 32 updates of pull-in, then 32-update windows until one is balanced, four at most
                check(gear_shift >= 62 && gear_shift <= 160 && (gear_shift - 62) % 32 <= 2,
                      $sformatf("gear shift at %0d", gear_shift));
                if (name == "warm_lock_110")
                    check(lock_rise > 0 && lock_rise <= 110, $sformatf("lock at cycle %0d", lock_rise));
                else
                    check(lock_rise > 0 && lock_rise <= 200, $sformatf("lock at cycle %0d", lock_rise));
            end
            observe(300);
            expect_lock(100.0);
            check(releases == 1, $sformatf("%0d divider releases", releases));
        end

        // Band off by one or three steps: lock at 3.2 GHz or report the loss
        else if (name == "warm_off1" || name == "warm_off3") begin
            model.top_hz = NOMINAL_TOP;
            wait_reset_release();
            write_register(4'h2, (name == "warm_off1") ? 16'd15 : 16'd13);
            write_register(4'h3, 16'd15360);
            write_register(4'h0, 16'h004D);
            observe(3000);
            check((locked && !lol && mean_hz > 3.1995e9 && mean_hz < 3.2005e9) || (lol && !locked),
                  "neither locked at 3.2 GHz nor lol");
            if (name == "warm_off3" && locked)
                check(band != 5'd13, "locked in the stored band three steps off");
        end

        // ------------------------------------------------------------ preset window
        // A preset at code 5 in band 16 moves to band 15 unless the margin is cut to 4. The
        // cut case writes the hop threshold to 0, since a hop would leave band 16 at once.
        else if (name == "preset5" || name == "preset5_margin4") begin
            logic [15:0] value;
            wait_reset_release();
            if (name == "preset5_margin4") begin
                write_register(4'hB, 16'h4540);
                write_register(4'h0, 16'h0049);
            end
            read_register(4'hB, value);
            check(value == ((name == "preset5") ? 16'hA540 : 16'h4540), $sformatf("LOCK_WINDOW reads %h", value));
            observe(2500);
            expect_lock(20.0);
            if (name == "preset5") begin
                check(band == 15 && dut.seq.band_moves == 2'd1,
                      $sformatf("band %0d after %0d moves", band, dut.seq.band_moves));
                check(dut.integral > 16'd15360 && dut.integral < 16'd20480,
                      $sformatf("integral %.2f units", dut.integral / 512.0));
            end else begin
                check(band == 16 && dut.seq.band_moves == 2'd0,
                      $sformatf("band %0d after %0d moves", band, dut.seq.band_moves));
                check(dut.integral < 16'd4608, $sformatf("integral %.2f units", dut.integral / 512.0));
            end
        end

        // ------------------------------------------------------------ temperature drift
        // Lock, then let the tank fall slowly as it does when the die warms. drift_preset5
        // turns the hop off to exercise the rail rule.
        else if (name == "drift" || name == "drift_slow" || name == "drift_preset5") begin
            wait_reset_release();
            if (name == "drift_preset5") begin
                write_register(4'hB, 16'h4540);
                write_register(4'h0, 16'h0049);
            end
            observe(2500);
            expect_lock(20.0);
            search_step = 0;
            if (name == "drift_preset5") check(band == 16, "preset not in band 16");
            if (name == "drift_slow") begin
                drift(10.0e6, 20000);
                check(lock_drops == 0 && rail_losses == 0 && other_losses == 0, "lock lost in a slow drift");
            end else begin
                drift((name == "drift") ? 40.0e6 : 10.0e6, 20000);
                if (name == "drift_preset5") check(rail_losses > 0, "integral never reached a rail");
            end
            observe(5000);
            expect_final_lock();
        end

        // ------------------------------------------------------------ band hop
        // 16 MHz either way over 200 us, from code 50 or 14 in band 16
        else if (name == "hop_up" || name == "hop_gear1") hop_trial(-16.0e6, 5'd16);
        else if (name == "hop_down") hop_trial(16.0e6, 5'd16);

        // From code 14 in band 1 the DCO falls 30 MHz over 400 us. One hop reaches band 0,
        // the next is refused, and the rail loss restarts the search, which fails at band 0.
        else if (name == "hop_clamp") begin
            real start_hz;
            int  rail_band, searches, drops_before_rail;
            bit  was_locked;
            wait_reset_release();
            observe(2500);
            expect_lock(20.0);
            search_step = 0;
            check(band == 5'd1 && dut.integral < 16'd8192,
                  $sformatf("calibrated in band %0d at %.2f units", band, dut.integral / 512.0));
            start_hz          = model.top_hz;
            rail_band         = -1;
            searches          = 0;
            drops_before_rail = 0;
            was_locked        = locked;
            for (int k = 1; k <= 40000; k++) begin
                @(posedge clk_ref);
                model.top_hz = start_hz - 30.0e6 * k / 40000;
                #1;
                if (was_locked && !locked && rail_band < 0) drops_before_rail++;
                was_locked = locked;
                if (dut.loss && dut.at_rail) begin
                    if (rail_band < 0) rail_band = band;
                    @(posedge clk_ref); #1;
                    if (dut.seq_state == 4'd3) searches++;
                end
            end
            observe(2000);
            read_hop_fields();
            $display("hop_clamp: first rail loss in band %0d, %0d searches, %0d lock drops before it",
                     rail_band, searches, drops_before_rail);
            check(rail_band == 0, "first rail loss not in band 0");
            check(drops_before_rail == 0, "lock dropped before the rail");
            check(searches >= 1, "no band search after the rail loss");
            check(hops == 1, "hop count changed after band 0");
            check(cal_fail && band == 5'd0 && !locked, "band 0 out of reach not flagged");
        end

        // ------------------------------------------------------------ reset release phases
        else if (name == "reset_phases") begin
            int phases[$];
            phases = '{1, 4999, 5001, 9999};
            repeat (20) phases.push_back(1 + $urandom(seed) % 9999);
            repeat (100) @(posedge clk_ref);
            foreach (phases[k]) reset_trial(phases[k]);
            observe(2500);
            expect_final_lock();
        end

        // ------------------------------------------------------------ register clamps
        // Zero counts and out-of-range values are stored clamped, and a cold start with
        // every count at zero must not stall in the band search or the preset
        else if (name == "clamps") begin
            logic [15:0] value;
            int          left_search;
            wait_reset_release();
            write_register(4'h7, 16'h0000);
            write_register(4'h8, 16'h0000);
            write_register(4'h9, 16'h0000);
            write_register(4'hB, 16'hA500);
            write_register(4'h3, 16'hFFFF);
            write_register(4'h0, 16'h1F49);
            read_register(4'h7, value);
            check(value == 16'h0101, $sformatf("GEAR_CYCLES reads %h", value));
            read_register(4'h8, value);
            check(value == 16'h0101, $sformatf("WINDOWS reads %h", value));
            read_register(4'h9, value);
            check(value == 16'h0101, $sformatf("WAITS reads %h", value));
            read_register(4'hB, value);
            check(value == 16'hA501, $sformatf("LOCK_WINDOW reads %h", value));
            read_register(4'h3, value);
            check(value == 16'h8000, $sformatf("WARM_INTEGRAL reads %h", value));
            read_register(4'h0, value);
            check(value[12:8] == 5'd10, $sformatf("hop threshold reads %0d", value[12:8]));
            write_register(4'h0, 16'h004B);
            left_search = -1;
            for (int k = 0; k < 2000 && left_search < 0; k++) begin
                @(posedge clk_ref); #1;
                if (dut.seq_state == 4'd6 || dut.seq_state == 4'd7) left_search = k;
            end
            $display("clamps: calibration with every count at one ended in state %0d after %0d cycles",
                     dut.seq_state, left_search);
            check(left_search >= 0, "calibration stalled with zero counts");
        end

        // ------------------------------------------------------------ slip in lock
        // Auto-restart reloads the integral where the loop last locked, and the loop
        // locks again at 3.2 GHz
        else if (name == "slip_lock") begin
            int   loss_edge;
            logic [15:0] locked_integral;
            wait_reset_release();
            observe(2500);
            expect_lock(20.0);
            locked_integral = dut.integral;
            force_slip(loss_edge);
            repeat (2) @(posedge clk_ref);
            #1;
            $display("slip_lock: integral %.3f before the slip, %.3f after the restart, lol %0d",
                     locked_integral / 512.0, dut.integral / 512.0, lol);
            check(lol && !locked, "slip not reported");
            check(dut.integral >= locked_integral - 16'd512 && dut.integral <= locked_integral + 16'd512,
                  "restart did not reload the locked integral");
            guard(3000);
            observe(500);
            expect_final_lock();
        end

        // ------------------------------------------------------------ slip after a hop
        // A slip late in the gear 0 that follows a hop restarts acquisition while the
        // averaging sum runs. The sum must be cleared and the shift clamped.
        else if (name == "slip_post_hop") begin
            int  loss_edge, hop_edge;
            real start_hz;
            wait_reset_release();
            observe(2500);
            expect_lock(20.0);
            start_hz = model.top_hz;
            hop_edge = -1;
            for (int k = 1; k <= 20000 && hop_edge < 0; k++) begin
                @(posedge clk_ref);
                model.top_hz = start_hz + 16.0e6 * k / 20000;
                #1;
                if (dut.hopping) hop_edge = k;
            end
            check(hop_edge > 0, "no hop");
            for (int k = 0; k < 200 && !(dut.gear == 2'd0 && dut.seq.gear_count >= 8'd120); k++)
                @(posedge clk_ref);
            #1;
            check(dut.hopping && dut.gear == 2'd0 && dut.seq.gear_count >= 8'd120, "not late in the post-hop gear 0");
            $display("slip_post_hop: hop at cycle %0d, slip at gear 0 update %0d, band %0d", hop_edge,
                     dut.seq.gear_count, band);
            force_slip(loss_edge);
            guard(3000);
            observe(500);
            expect_final_lock();
        end

        // ------------------------------------------------------------ rails
        else if (name == "rail_high") begin
            model.top_hz            = 3.2e9 + 16 * 19.35e6 + 66 * 0.65e6;
            model.set_release_error = 1;
            model.release_error_ps  = -30.0;
            rail_trial(16'd31744, 16'd32768);
        end
        else if (name == "rail_low") begin
            model.top_hz            = 3.2e9 + 16 * 19.35e6 - 2 * 0.65e6;
            model.set_release_error = 1;
            model.release_error_ps  = 30.0;
            rail_trial(16'd512, 16'd0);
        end

        else check(0, "unknown case");

        $display("failed checks = %0d", failures);
        $finish;
    end

endmodule
