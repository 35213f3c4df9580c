// Test input: a port that does not parse (it must fail).
module t_ctrl (
    input  logic       clk,
    input  logic [3:0] addr,
    this is not a port
);
endmodule
