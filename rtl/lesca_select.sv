// ============================================================================
// lesca_select.sv  decision select kept apart in synthesis
// ============================================================================
// The captured decision has half a cycle. Kept as its own module, the multiplexer
// stays the last gate before the flops, so synthesis cannot move the decision
// back into the adders ahead of it.
(* keep_hierarchy *)
module lesca_select #(
    parameter int WIDTH = 1
) (
    input  logic             select,
    input  logic [WIDTH-1:0] high,
    input  logic [WIDTH-1:0] low,
    output logic [WIDTH-1:0] out
);

    assign out = select ? high : low;

endmodule
