module counted_release #(
    parameter int N = 7
) (
    input  logic clk,
    input  logic rst_n,
    output logic valid
);
endmodule
