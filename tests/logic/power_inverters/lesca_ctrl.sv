// ============================================================================
// lesca_ctrl.sv  1024 inverters into output loads, known power
// ============================================================================
module lesca_ctrl (
    input  logic          clk_ref,
    input  logic [1023:0] data,
    output logic [1023:0] inverted
);

    assign inverted = ~data;

endmodule
