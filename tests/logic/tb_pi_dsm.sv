// ============================================================================
// tb_pi_dsm.sv  PI saturation, thermometer code and modulator steps
// ============================================================================
`timescale 1ns/1ps
module tb_pi_dsm;

    logic        clk = 0;
    logic        rst_n = 0;
    logic        load = 0, update = 0, early = 0;
    logic [15:0] load_value = 0, kp = 0;
    logic [15:0] integral, y_early, y_late, y;
    logic        at_rail;
    logic        dsm_enable = 0;
    logic        dither_on = 1;
    logic        use_pi = 0;
    logic [15:0] level_direct = 0;
    logic [6:0]  code;
    logic [63:0] fine;
    int          failures = 0;

    assign y = early ? y_early : y_late;

    lesca_pi pi (
        .clk        (clk),
        .rst_n      (rst_n),
        .clear      (1'b0),
        .load       (load),
        .load_value (load_value),
        .update     (update),
        .average    (1'b0),
        .shift      (1'b0),
        .early      (early),
        .kp         (kp),
        .ki_shift   (4'd5),
        .integral   (integral),
        .y_early    (y_early),
        .y_late     (y_late),
        .at_rail    (at_rail)
    );

    lesca_dsm dsm (
        .clk           (clk),
        .rst_n         (rst_n),
        .clear         (1'b0),
        .enable        (dsm_enable),
        .dither_enable (dither_on),
        .early         (early),
        .y_early       (use_pi ? y_early : level_direct),
        .y_late        (use_pi ? y_late : level_direct),
        .code          (code),
        .fine          (fine)
    );

    always #5 clk = ~clk;

    // ---------------------------------------------------------------- glitch watch
    // The fine code may change only at a clock edge, and at most once in a time step
    time clock_moved = 0, fine_moved = -1;
    bit  watching = 0;
    int  glitches = 0;
    always @(clk) clock_moved = $time;
    always @(fine) begin
        if (watching && ($time != clock_moved || $time == fine_moved)) glitches++;
        fine_moved = $time;
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    function automatic bit is_thermometer(input logic [63:0] bits, input int count);
        for (int k = 0; k < 64; k++) if (bits[k] != (k < count)) return 0;
        return 1;
    endfunction

    // ---------------------------------------------------------------- rail run
    // Drives the integral into a rail with a fixed sign and holds it there.
    // The proportional kick of the first two updates is excluded from the
    // step check, because a sign change moves y by twice Kp by design.
    task automatic rail_run(input logic [15:0] start, input logic direction,
                            input logic [15:0] gain, input int cycles, input string name);
        int previous, steps, largest;
        @(negedge clk);
        update = 0; use_pi = 1; dsm_enable = 1;
        load = 1; load_value = start; kp = gain;
        @(negedge clk);
        load = 0; update = 1; early = direction;
        repeat (2) @(negedge clk);
        previous = $countones(fine);
        largest = 0;
        for (int k = 0; k < cycles; k++) begin
            @(negedge clk);
            steps = $countones(fine) - previous;
            if (steps < 0) steps = -steps;
            if (steps > largest) largest = steps;
            check(is_thermometer(fine, $countones(fine)), {name, " code is not a thermometer"});
            previous = $countones(fine);
        end
        check(largest <= 2, $sformatf("%s largest fine step %0d", name, largest));
        check(integral == (direction ? 16'd32768 : 16'd0), $sformatf("%s integral %0d", name, integral));
        check(at_rail, {name, " rail flag"});
        check($countones(fine) == (direction ? 64 : 0), $sformatf("%s fine count %0d", name, $countones(fine)));
        update = 0;
    endtask

    // ---------------------------------------------------------------- average
    // The code is read in both halves of every cycle, since each half holds its own step
    task automatic average_run(input logic [15:0] level, input string name);
        int  total, low, count;
        real mean, wanted;
        @(negedge clk);
        use_pi = 0; dsm_enable = 1; level_direct = level;
        repeat (4) @(negedge clk);
        total = 0;
        low = level >> 9;
        for (int k = 0; k < 4096; k++) begin
            if (k % 2 == 0) @(posedge clk); else @(negedge clk);
            #1 count = $countones(fine);
            total += count;
            check(count == low || count == low + 1,
                  $sformatf("%s code %0d outside %0d..%0d", name, count, low, low + 1));
        end
        mean   = total / 4096.0;
        wanted = level / 512.0;
        check(mean > wanted - 0.005 && mean < wanted + 0.005,
              $sformatf("%s mean %f, expected %f", name, mean, wanted));
    endtask

    // ---------------------------------------------------------------- half steps
    // Without dither each half cycle holds a step of its own, so a fraction of a unit
    // repeats over that many half cycles and not over that many whole cycles
    task automatic half_step_run(input logic [15:0] level, input int highs, input int period,
                                 input string name);
        int counts[8];
        int high;
        @(negedge clk);
        use_pi = 0; dsm_enable = 1; dither_on = 0; level_direct = level;
        repeat (8) @(negedge clk);
        for (int k = 0; k < 8; k++) begin
            if (k % 2 == 0) @(posedge clk); else @(negedge clk);
            #1 counts[k] = $countones(fine);
        end
        high = 0;
        for (int k = 0; k < 8; k++) begin
            check(counts[k] == (level >> 9) || counts[k] == (level >> 9) + 1,
                  $sformatf("%s half step %0d code %0d", name, k, counts[k]));
            if (counts[k] == (level >> 9) + 1) high++;
            if (k + period < 8)
                check(counts[k] == counts[k + period],
                      $sformatf("%s half steps %0d and %0d differ", name, k, k + period));
        end
        check(high == highs, $sformatf("%s %0d high half steps in 8, expected %0d", name, high, highs));
        dither_on = 1;
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1;

        // ------------------------------------------------------------ thermometer code
        dsm_enable = 0; use_pi = 0;
        // The level is registered ahead of the quantiser, so a new level reaches the
        // code on the second rising edge and not on the first
        for (int count = 0; count <= 70; count++) begin
            @(negedge clk) level_direct = 16'(count << 9) | 16'd300;
            @(negedge clk);
            if (count > 0 && count <= 64)
                check(code == 7'(count - 1), $sformatf("code for %0d one edge early", count));
            @(negedge clk);
            check(is_thermometer(fine, count > 64 ? 64 : count),
                  $sformatf("thermometer for %0d", count));
            check(code == 7'(count > 64 ? 64 : count), $sformatf("code for %0d", count));
        end

        // ------------------------------------------------------------ modulator average
        watching = 1;
        average_run(16'd5248,  "average 10.25");
        average_run(16'd154,   "average 0.30");
        average_run(16'd32717, "average 63.90");
        average_run(16'd16640, "average 32.50");
        average_run(16'd21504, "average 42.00");

        // ------------------------------------------------------------ half steps
        half_step_run(16'd21760, 4, 2, "half 42.50");
        half_step_run(16'd21632, 2, 4, "quarter 42.25");
        half_step_run(16'd21888, 6, 4, "three quarters 42.75");
        check(glitches == 0, $sformatf("fine code changed %0d times off an edge or twice at one", glitches));
        watching = 0;

        // ------------------------------------------------------------ PI known answer
        @(negedge clk);
        use_pi = 1; dsm_enable = 1;
        load = 1; load_value = 16'd10000; kp = 16'd32;
        @(negedge clk);
        load = 0; update = 1; early = 1;
        repeat (100) @(negedge clk);
        check(integral == 16'd10100, $sformatf("integral after 100 early %0d", integral));
        check(y == 16'd10133, $sformatf("y after 100 early %0d", y));
        early = 0;
        repeat (300) @(negedge clk);
        check(integral == 16'd9800, $sformatf("integral after 300 late %0d", integral));
        check(y == 16'd9767, $sformatf("y after 300 late %0d", y));
        update = 0;

        // ------------------------------------------------------------ rails in every gear
        rail_run(16'd32256, 1'b1, 16'd32,   600, "track top");
        rail_run(16'd512,   1'b0, 16'd32,   600, "track bottom");
        rail_run(16'd28672, 1'b1, 16'd512,  600, "gear 1 top");
        rail_run(16'd4096,  1'b0, 16'd512,  600, "gear 1 bottom");
        rail_run(16'd16384, 1'b1, 16'd2048, 400, "gear 0 top");
        rail_run(16'd16384, 1'b0, 16'd2048, 400, "gear 0 bottom");

        $display("failed checks = %0d", failures);
        $finish;
    end

endmodule
