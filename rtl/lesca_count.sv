// ============================================================================
// lesca_count.sv  DCO frequency count over a window
// ============================================================================
module lesca_count (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               clear,
    input  logic               start,
    input  logic [7:0]         window,
    input  logic signed [3:0]  change,
    output logic               done,
    output logic signed [11:0] count
);

    logic [7:0] remaining;

    // count runs during the window and holds its final value until the next start
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remaining <= '0;
            count     <= '0;
            done      <= 1'b0;
        end else begin
            done <= 1'b0;
            if (clear) begin
                remaining <= '0;
                count     <= '0;
            end else if (start) begin
                remaining <= window;
                count     <= '0;
            end else if (remaining != 0) begin
                remaining <= remaining - 8'd1;
                count     <= count + 12'(change);
                done      <= (remaining == 8'd1);
            end
        end
    end

endmodule
