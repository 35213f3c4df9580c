// Test input of tests/test_datasheet.py: a module whose ports are known.
module t_other (input logic x, output logic y);
endmodule

module t_ctrl (
    input  logic       clk,     // a comment, with a comma
    input  logic [3:0] addr,
    output logic [7:0] data,
    output logic       flag
);
endmodule
