module tiny (
    input  logic       clk,
    input  logic [1:0] d,
    output logic       ready,
    output logic [1:0] q
);
endmodule
