// Test block of the row cells: one mcml_bias, and mcml_buf_x1, mcml_and2_x1 and mcml_xor2_x1 chains of three stages, each with a fan-out of four.
module mcml_block (
    input  wire IREF,
    input  wire A,
    input  wire A_N,
    input  wire B,
    input  wire B_N,
    output wire [3:0] Y,
    output wire [3:0] Y_N,
    output wire [3:0] Z,
    output wire [3:0] Z_N,
    output wire [3:0] W,
    output wire [3:0] W_N
);

    wire [2:0] stage;
    wire [2:0] stage_n;
    wire [2:0] gate;
    wire [2:0] gate_n;
    wire [2:0] parity;
    wire [2:0] parity_n;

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

    // AND2 CHAIN, B ON THE LOWER PAIR OF EVERY STAGE
    mcml_and2_x1 u_and0 (.A(stage[2]), .A_N(stage_n[2]), .B(B), .B_N(B_N), .Y(gate[0]), .Y_N(gate_n[0]));
    mcml_and2_x1 u_and1 (.A(gate[0]),  .A_N(gate_n[0]),  .B(B), .B_N(B_N), .Y(gate[1]), .Y_N(gate_n[1]));
    mcml_and2_x1 u_and2 (.A(gate[1]),  .A_N(gate_n[1]),  .B(B), .B_N(B_N), .Y(gate[2]), .Y_N(gate_n[2]));

    // AND2 FAN-OUT OF FOUR, TWO ON EACH INPUT
    mcml_and2_x1 u_and_load0 (.A(gate[2]), .A_N(gate_n[2]), .B(B),       .B_N(B_N),       .Y(Z[0]), .Y_N(Z_N[0]));
    mcml_and2_x1 u_and_load1 (.A(gate[2]), .A_N(gate_n[2]), .B(B),       .B_N(B_N),       .Y(Z[1]), .Y_N(Z_N[1]));
    mcml_and2_x1 u_and_load2 (.A(B),       .A_N(B_N),       .B(gate[2]), .B_N(gate_n[2]), .Y(Z[2]), .Y_N(Z_N[2]));
    mcml_and2_x1 u_and_load3 (.A(B),       .A_N(B_N),       .B(gate[2]), .B_N(gate_n[2]), .Y(Z[3]), .Y_N(Z_N[3]));

    // XOR2 CHAIN, B ON THE LOWER PAIR OF EVERY STAGE
    mcml_xor2_x1 u_xor0 (.A(gate[2]),   .A_N(gate_n[2]),   .B(B), .B_N(B_N), .Y(parity[0]), .Y_N(parity_n[0]));
    mcml_xor2_x1 u_xor1 (.A(parity[0]), .A_N(parity_n[0]), .B(B), .B_N(B_N), .Y(parity[1]), .Y_N(parity_n[1]));
    mcml_xor2_x1 u_xor2 (.A(parity[1]), .A_N(parity_n[1]), .B(B), .B_N(B_N), .Y(parity[2]), .Y_N(parity_n[2]));

    // XOR2 FAN-OUT OF FOUR, TWO ON EACH INPUT
    mcml_xor2_x1 u_xor_load0 (.A(parity[2]), .A_N(parity_n[2]), .B(B),         .B_N(B_N),         .Y(W[0]), .Y_N(W_N[0]));
    mcml_xor2_x1 u_xor_load1 (.A(parity[2]), .A_N(parity_n[2]), .B(B),         .B_N(B_N),         .Y(W[1]), .Y_N(W_N[1]));
    mcml_xor2_x1 u_xor_load2 (.A(B),         .A_N(B_N),         .B(parity[2]), .B_N(parity_n[2]), .Y(W[2]), .Y_N(W_N[2]));
    mcml_xor2_x1 u_xor_load3 (.A(B),         .A_N(B_N),         .B(parity[2]), .B_N(parity_n[2]), .Y(W[3]), .Y_N(W_N[3]));

endmodule
