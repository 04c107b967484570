// ============================================================================
// tb_johnson.sv  Johnson decode, signed change and slip
// ============================================================================
`timescale 1ns/1ps
module tb_johnson;

    logic              clk = 0;
    logic              rst_n = 0;
    logic [7:0]        div_state = 0;
    logic [3:0]        index;
    logic signed [3:0] change;
    logic              slip, near_rise;
    int                failures = 0;

    lesca_johnson dut (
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

    always #5 clk = ~clk;

    function automatic logic [7:0] johnson(input int position);
        if (position <= 8) return 8'((16'd1 << position) - 16'd1);
        else               return 8'(8'hFF << (position - 8));
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0t", what, $time);
        end
    endtask

    // ---------------------------------------------------------------- known sequence
    // Positions applied one a cycle, with the change and slip expected from each
    int sequence_position [] = '{0, 1, 2, 3, 7, 8, 9, 15, 0, 15, 14, 2, 12, 12, 4, 3, 11};
    int expected_change   [] = '{0, 1, 1, 1, 4, 1, 1, 6, 1, -1, -1, 4, -6, 0, -8, -1, -8};

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1;

        // ------------------------------------------------------------ decode of every state
        for (int position = 0; position < 16; position++) begin
            @(negedge clk) div_state = johnson(position);
            repeat (3) @(negedge clk);
            check(index == 4'(position), $sformatf("decode of position %0d gave %0d", position, index));
            check(near_rise == (position >= 6 && position <= 10), $sformatf("near_rise at %0d", position));
        end

        // ------------------------------------------------------------ change with wraps
        @(negedge clk) div_state = johnson(0);
        repeat (4) @(negedge clk);
        for (int k = 0; k < sequence_position.size(); k++) begin
            @(negedge clk) div_state = johnson(sequence_position[k]);
            repeat (3) @(posedge clk);
            #1;
            check(change == 4'(expected_change[k]),
                  $sformatf("change into %0d is %0d, expected %0d", sequence_position[k], change, expected_change[k]));
            check(slip == (expected_change[k] > 1 || expected_change[k] < -1),
                  $sformatf("slip flag into %0d", sequence_position[k]));
            @(negedge clk);
            @(negedge clk);
        end

        $display("failed checks = %0d", failures);
        $finish;
    end

endmodule
