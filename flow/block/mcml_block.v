// Test block of the row cells: one mcml_bias and a three-stage mcml_buf_x1 chain with fan-out of four.
module mcml_block (
    input  wire IREF,
    input  wire A,
    input  wire A_N,
    output wire [3:0] Y,
    output wire [3:0] Y_N
);

    wire [2:0] stage;
    wire [2:0] stage_n;

    mcml_bias u_bias (.IREF(IREF));

    // CHAIN
    mcml_buf_x1 u_chain0 (.A(A),        .A_N(A_N),        .Y(stage[0]), .Y_N(stage_n[0]));
    mcml_buf_x1 u_chain1 (.A(stage[0]), .A_N(stage_n[0]), .Y(stage[1]), .Y_N(stage_n[1]));
    mcml_buf_x1 u_chain2 (.A(stage[1]), .A_N(stage_n[1]), .Y(stage[2]), .Y_N(stage_n[2]));

    // FAN-OUT OF FOUR
    mcml_buf_x1 u_load0 (.A(stage[2]), .A_N(stage_n[2]), .Y(Y[0]), .Y_N(Y_N[0]));
    mcml_buf_x1 u_load1 (.A(stage[2]), .A_N(stage_n[2]), .Y(Y[1]), .Y_N(Y_N[1]));
    mcml_buf_x1 u_load2 (.A(stage[2]), .A_N(stage_n[2]), .Y(Y[2]), .Y_N(Y_N[2]));
    mcml_buf_x1 u_load3 (.A(stage[2]), .A_N(stage_n[2]), .Y(Y[3]), .Y_N(Y_N[3]));

endmodule
