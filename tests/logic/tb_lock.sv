// ============================================================================
// tb_lock.sv  lock, loss of lock and slip rejection
// ============================================================================
`timescale 1ns/1ps
module tb_lock;

    logic              clk = 0;
    logic              rst_n = 0;
    logic [7:0]        div_state = 8'hFF;
    logic              early = 0, at_rail = 0, clear = 0, hold = 0;
    logic [3:0]        index;
    logic signed [3:0] change;
    logic              slip, near_rise, locked, lol, loss;
    int                failures = 0;
    int                seed = 7;

    lesca_johnson johnson (
        .clk             (clk),
        .rst_n           (rst_n),
        .div_state       (div_state),
        .rise_state      (4'd8),
        .state_tolerance (3'd2),
        .index           (index),
        .change          (change),
        .slip            (slip),
        .near_rise       (near_rise)
    );

    lesca_lock dut (
        .clk               (clk),
        .rst_n             (rst_n),
        .clear             (clear),
        .active            (1'b1),
        .hold              (hold),
        .early             (early),
        .slip              (slip),
        .change            (change),
        .near_rise         (near_rise),
        .at_rail           (at_rail),
        .window            (8'd64),
        .balance_tolerance (8'd16),
        .locked            (locked),
        .lol               (lol),
        .loss              (loss)
    );

    always #5 clk = ~clk;

    function automatic logic [7:0] johnson_code(input int position);
        position = ((position % 16) + 16) % 16;
        if (position <= 8) return 8'((16'd1 << position) - 16'd1);
        else               return 8'(8'hFF << (position - 8));
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // One reference cycle of a loop in lock: state 7 or 8, balanced decisions
    task automatic locked_cycle();
        @(negedge clk);
        div_state = johnson_code(7 + ($urandom(seed) & 1));
        seed++;
        early = ~early;
    endtask

    // Cycles until lol rises, or -1
    task automatic cycles_to_loss(input int limit, input int position, input bit flicker,
                                  input bit decision, output int cycles);
        cycles = -1;
        for (int k = 0; k < limit; k++) begin
            @(negedge clk);
            div_state = johnson_code(position - (flicker ? (k & 1) : 0));
            early = decision;
            if (lol) begin
                cycles = k;
                break;
            end
        end
    endtask

    // The state goes back to the rise state before the clear, to flush the synchroniser
    task automatic restart_detector();
        @(negedge clk) div_state = johnson_code(8);
        repeat (4) @(negedge clk);
        clear = 1;
        @(negedge clk) clear = 0;
    endtask

    // Cycles until locked rises, or -1
    task automatic cycles_to_lock(input int limit, output int cycles);
        cycles = -1;
        for (int k = 0; k < limit; k++) begin
            locked_cycle();
            if (locked) begin
                cycles = k;
                break;
            end
        end
    endtask

    initial begin
        int cycles, ever_locked;
        repeat (2) @(posedge clk);
        rst_n = 1;
        restart_detector();

        // ------------------------------------------------------------ lock and hold
        cycles_to_lock(200, cycles);
        check(cycles >= 60 && cycles <= 72, $sformatf("lock after %0d cycles", cycles));
        check(!lol, "lol low in lock");
        for (int k = 0; k < 500; k++) begin
            locked_cycle();
            check(locked, "lock held");
        end

        // ------------------------------------------------------------ single slip
        @(negedge clk) div_state = johnson_code(10);
        repeat (4) locked_cycle();
        check(!locked && lol, "slip of two states drops lock");
        cycles_to_lock(200, cycles);
        check(cycles > 0 && !lol, $sformatf("relock after slip in %0d cycles", cycles));

        // ------------------------------------------------------------ walk away from the rise state
        for (int position = 8; position <= 11; position++) begin
            @(negedge clk) div_state = johnson_code(position);
            early = ~early;
        end
        repeat (4) @(negedge clk);
        check(!locked && lol, "state three away drops lock");

        // ------------------------------------------------------------ integral at a rail
        restart_detector();
        cycles_to_lock(200, cycles);
        check(cycles > 0, "lock before rail case");
        @(negedge clk) at_rail = 1;
        @(negedge clk) at_rail = 0;
        check(!locked && lol, "rail drops lock");

        // ------------------------------------------------------------ steady slip every 67 cycles
        // The phase walks one period in 67 cycles. Each 64-cycle window sees balanced
        // decisions, so only the slip and state tests can reject it.
        restart_detector();
        ever_locked = 0;
        for (int k = 0; k < 67 * 30; k++) begin
            @(negedge clk);
            div_state = johnson_code(8 + (16 * k) / 67);
            early = (((16 * k) / 67) % 16) < 8;
            if (locked) ever_locked = 1;
        end
        check(!ever_locked, "steady slip never locks");
        check(lol, "steady slip raises lol");

        // ------------------------------------------------------------ falling-edge lock
        restart_detector();
        ever_locked = 0;
        for (int k = 0; k < 1000; k++) begin
            @(negedge clk);
            div_state = johnson_code(($urandom(seed) & 1) ? 0 : 15);
            seed++;
            early = ~early;
            if (locked) ever_locked = 1;
        end
        check(!ever_locked, "falling-edge lock rejected");

        // ------------------------------------------------------------ unbalanced decisions
        restart_detector();
        ever_locked = 0;
        for (int k = 0; k < 1000; k++) begin
            @(negedge clk);
            div_state = johnson_code(8);
            early = (k % 4) != 0;
            if (locked) ever_locked = 1;
        end
        check(!ever_locked, "three quarters early never locks");
        check(!lol, "imbalance alone does not raise lol");

        // ------------------------------------------------------------ one-state slip, flickering index
        // The index flickers between 7 and 8, then between 6 and 7 with every decision late
        restart_detector();
        cycles_to_lock(200, cycles);
        check(cycles > 0, "lock before the one-state slip");
        @(negedge clk) div_state = johnson_code(8);
        @(negedge clk) div_state = johnson_code(7);
        cycles_to_loss(200, 7, 1, 1'b0, cycles);
        check(cycles >= 0 && cycles <= 40, $sformatf("one-state slip with flicker lost after %0d cycles", cycles));
        check(!locked, "one-state slip with flicker clears locked");

        // ------------------------------------------------------------ one-state slip, steady index
        // Only the lean of the decisions can show it, after four one-sided windows
        restart_detector();
        ever_locked = 0;
        for (int k = 0; k < 200 && !locked; k++) begin
            @(negedge clk) div_state = johnson_code(8);
            early = ~early;
        end
        check(locked, "lock on a steady index");
        cycles_to_loss(400, 7, 0, 1'b0, cycles);
        check(cycles >= 192 && cycles <= 330, $sformatf("one-state slip on a steady index lost after %0d cycles", cycles));

        // ------------------------------------------------------------ steady slip, 13 cycles a state
        // The index spends 65 cycles within 2 of the rise state, and the window that opens as
        // it enters sees 39 early and 25 late decisions, so the state and balance tests pass
        restart_detector();
        ever_locked = 0;
        for (int k = 0; k < 13 * 16 * 6; k++) begin
            @(negedge clk);
            div_state = johnson_code(10 - k / 13);
            early = div_state[7];
            if (locked) ever_locked = 1;
        end
        check(!ever_locked, "steady slip of 13 cycles a state never locks");
        check(lol, "steady slip of 13 cycles a state raises lol");

        // ------------------------------------------------------------ lean of fast drift
        // Seven early decisions in eight hold lock, and so do three one-sided windows
        restart_detector();
        cycles_to_lock(200, cycles);
        check(cycles > 0, "lock before the lean case");
        for (int k = 0; k < 640; k++) begin
            locked_cycle();
            early = (k % 8) != 0;
            check(locked, "lean of 7 in 8 holds lock");
        end
        for (int round = 0; round < 3; round++) begin
            for (int k = 0; k < 64 * 3; k++) begin
                @(negedge clk) div_state = johnson_code(8);
                early = 1'b1;
                check(locked && !lol, "three one-sided windows hold lock");
            end
            for (int k = 0; k < 128; k++) begin
                locked_cycle();
                check(locked, "lock held after three one-sided windows");
            end
        end
        cycles_to_loss(400, 8, 0, 1'b1, cycles);
        check(cycles >= 192 && cycles <= 330, $sformatf("one-sided decisions lost after %0d cycles", cycles));

        // ------------------------------------------------------------ band hop
        // One-sided decisions in the gears of a hop are not counted
        restart_detector();
        cycles_to_lock(200, cycles);
        check(cycles > 0, "lock before the hop case");
        hold = 1;
        for (int k = 0; k < 300; k++) begin
            @(negedge clk) div_state = johnson_code(8);
            early = 1'b0;
            check(locked && !lol, "lock held in the gears of a hop");
        end
        hold = 0;
        for (int k = 0; k < 64 * 3; k++) begin
            @(negedge clk) div_state = johnson_code(8);
            early = 1'b0;
            check(locked && !lol, "lock held in three windows after a hop");
        end
        cycles_to_loss(200, 8, 0, 1'b0, cycles);
        check(cycles >= 0 && cycles <= 80, $sformatf("fourth one-sided window after the hop lost after %0d cycles", cycles));

        $display("failed checks = %0d", failures);
        $finish;
    end

endmodule
