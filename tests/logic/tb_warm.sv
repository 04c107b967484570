// ============================================================================
// tb_warm.sv  warm start through the d_cosim wrapper and the registers
// ============================================================================
`timescale 1ps/1fs
module tb_warm;

    logic        clk_ref = 0;
    logic        rst_n = 0;
    logic        pd_early = 0;
    logic [7:0]  div_state = 8'h0F;
    logic        warm = 0;
    logic [4:0]  warm_band = 0;
    logic [15:0] warm_integral = 0;
    logic [79:0] dout;
    int          failures = 0;
    int          seed = 7;
    string       name;

    lesca_loop_cosim wrapper (
        .din  ({warm, warm_integral, warm_band, div_state, pd_early, rst_n, clk_ref}),
        .dout (dout)
    );

    // ---------------------------------------------------------------- direct instance
    logic        direct_rst_n = 0;
    logic        bias_en, dco_en, div_rst_n, locked, lol, cal_fail;
    logic [4:0]  band;
    logic [63:0] fine;
    logic [3:0]  reg_addr = 4'hF;
    logic [15:0] reg_wdata = 0;
    logic        reg_we = 0;
    logic [15:0] reg_rdata;

    lesca_ctrl direct (
        .clk_ref   (clk_ref),
        .rst_n     (direct_rst_n),
        .pd_early  (pd_early),
        .div_state (div_state),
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

    always #5000 clk_ref = ~clk_ref;

    // The decision alternates so that the filter has no net drift
    always @(posedge clk_ref) pd_early <= #200 ~pd_early;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s: %s at %0t ps", name, what, $time);
        end
    endtask

    function automatic bit is_thermometer(input logic [63:0] bits);
        for (int k = 1; k < 64; k++) if (bits[k] && !bits[k - 1]) return 0;
        return 1;
    endfunction

    // ---------------------------------------------------------------- edge record
    // Codes and enables of one instance on every rising edge, and the time of the
    // falling edge that releases the divider
    localparam int EDGES = 200;
    logic [4:0] seen_band [EDGES];
    int         seen_code [EDGES];
    bit         seen_thermometer [EDGES];
    logic       seen_bias_en [EDGES], seen_dco_en [EDGES], seen_div_rst_n [EDGES];
    logic [1:0] seen_gear [EDGES];
    int         seen;
    realtime    release_time;

    task automatic run_edges(input bit use_wrapper, input int edges);
        seen         = 0;
        release_time = -1.0;
        for (int k = 0; k < edges && k < EDGES; k++) begin
            @(posedge clk_ref); #1;
            if (use_wrapper) begin
                seen_band[k]        = dout[68:64];
                seen_code[k]        = $countones(dout[63:0]);
                seen_thermometer[k] = is_thermometer(dout[63:0]);
                seen_bias_en[k]     = dout[69];
                seen_dco_en[k]      = dout[70];
                seen_div_rst_n[k]   = dout[71];
                seen_gear[k]        = dout[76:75];
            end else begin
                seen_band[k]        = band;
                seen_code[k]        = $countones(fine);
                seen_thermometer[k] = is_thermometer(fine);
                seen_bias_en[k]     = bias_en;
                seen_dco_en[k]      = dco_en;
                seen_div_rst_n[k]   = div_rst_n;
                seen_gear[k]        = direct.gear;
            end
            seen++;
            @(negedge clk_ref); #1;
            if (release_time < 0.0 && (use_wrapper ? dout[71] : div_rst_n))
                release_time = $realtime - 1;
        end
    endtask

    // ---------------------------------------------------------------- warm start checks
    // From the edge on which the band changes to the divider's release, the fine code
    // is the warm integral rounded down or up, the band holds, and gear 1 starts with
    // the release. dco_en leads the release by at least the DCO wait.
    int band_edge, dco_edge, release_edge;

    task automatic check_warm(input logic [4:0] want_band, input logic [15:0] integral, input int dco_wait);
        int low, high;
        low          = integral >> 9;
        high         = (integral[8:0] == 0) ? low : low + 1;
        band_edge    = -1;
        dco_edge     = -1;
        release_edge = -1;
        for (int k = 0; k < seen; k++) begin
            if (band_edge < 0 && seen_band[k] == want_band) band_edge = k;
            if (dco_edge < 0 && seen_dco_en[k]) dco_edge = k;
            if (release_edge < 0 && seen_div_rst_n[k]) release_edge = k;
        end
        check(band_edge > 0, $sformatf("band %0d never reached", want_band));
        check(release_edge > band_edge, "divider released before the band change");
        check(release_time > 0.0, "divider never released");
        if (band_edge <= 0 || release_edge <= band_edge) return;

        check(seen_band[band_edge - 1] != want_band, "band already warm before the change");
        for (int k = band_edge; k < release_edge; k++) begin
            check(seen_band[k] == want_band, $sformatf("band %0d at edge %0d", seen_band[k], k));
            check(seen_thermometer[k], $sformatf("fine code not a thermometer at edge %0d", k));
            check(seen_code[k] >= low && seen_code[k] <= high,
                  $sformatf("fine code %0d at edge %0d, warm integral %.3f", seen_code[k], k, integral / 512.0));
            check(seen_bias_en[k], $sformatf("bias_en low at edge %0d", k));
            check(seen_gear[k] == 2'd0 || k == release_edge - 1,
                  $sformatf("gear %0d during the waits at edge %0d", seen_gear[k], k));
        end
        check(seen_gear[release_edge - 1] == 2'd1, "gear 1 not set at the release");
        check(dco_edge >= band_edge, "dco_en high before the warm codes");
        check(release_edge - dco_edge >= dco_wait,
              $sformatf("dco_en rose %0d edges before the release, wait %0d", release_edge - dco_edge, dco_wait));
    endtask

    // ---------------------------------------------------------------- wrapper case
    task automatic wrapper_case(input logic [4:0] test_band, input logic [15:0] integral);
        realtime rise_time;
        int      phase;

        rst_n = 0;
        warm  = 1;
        warm_band     = test_band;
        warm_integral = integral;
        repeat (3) @(posedge clk_ref);
        phase = 1 + $urandom(seed) % 9998;
        #(phase);
        rst_n     = 1;
        rise_time = $realtime;
        run_edges(1, 40);
        check_warm(test_band, integral, 2);
        $display("%s: band %0d integral %.3f, rst_n up at phase %0d ps, band change at edge %0d, release %.2f cycles after rst_n",
                 name, test_band, integral / 512.0, phase, band_edge + 1, (release_time - rise_time) / 10000.0);
        check(band_edge + 1 == 8, $sformatf("band change at edge %0d, expected 8", band_edge + 1));
        check(release_time > 0.0 && release_time - rise_time < 12.0e4,
              "release more than 12 cycles after rst_n");
    endtask

    // ---------------------------------------------------------------- register case
    // Warm start with the reset waits, written after a cold start has begun
    task automatic write_register(input logic [3:0] address, input logic [15:0] value);
        @(negedge clk_ref);
        reg_addr = address; reg_wdata = value; reg_we = 1;
        @(negedge clk_ref);
        reg_we = 0; reg_addr = 4'hF;
    endtask

    task automatic register_case(input logic [4:0] test_band, input logic [15:0] integral,
                                 input int bias_wait, input int dco_wait);
        int bias_edge;

        direct_rst_n = 0;
        repeat (2) @(posedge clk_ref);
        #3000 direct_rst_n = 1;
        repeat (10) @(posedge clk_ref);
        if (bias_wait != 50 || dco_wait != 30) write_register(4'h9, 16'((dco_wait << 8) | bias_wait));
        write_register(4'h2, {11'd0, test_band});
        write_register(4'h3, integral);
        fork
            write_register(4'h0, 16'h004D);
            run_edges(0, bias_wait + dco_wait + 20);
        join
        check_warm(test_band, integral, dco_wait);
        bias_edge = -1;
        for (int k = 0; k < seen; k++) if (bias_edge < 0 && seen_bias_en[k]) bias_edge = k;
        check(bias_edge >= 0 && bias_edge <= band_edge, "bias_en not high with the warm codes");
        $display("%s: band %0d integral %.3f, waits %0d and %0d, release %0d edges after the band change",
                 name, test_band, integral / 512.0, bias_wait, dco_wait, release_edge - band_edge);
        check(release_edge - band_edge == bias_wait + dco_wait,
              $sformatf("release %0d edges after the band change", release_edge - band_edge));
    endtask

    // ---------------------------------------------------------------- cases
    initial begin
        if (!$value$plusargs("case=%s", name)) name = "wrapper";
        #12345;
        if (name == "wrapper") begin
            wrapper_case(5'd10, 16'd21504);
            wrapper_case(5'd21, 16'd22170);
            wrapper_case(5'd3, 16'd2560);
            wrapper_case(5'd30, 16'd32640);
            wrapper_case(5'd17, 16'd32768);
            wrapper_case(5'd0, 16'd100);
        end else if (name == "registers") begin
            register_case(5'd12, 16'd25088, 50, 30);
            register_case(5'd20, 16'd8300, 4, 3);
            register_case(5'd5, 16'd32700, 1, 1);
        end else check(0, "unknown case");
        $display("failed checks = %0d", failures);
        $finish;
    end

endmodule
