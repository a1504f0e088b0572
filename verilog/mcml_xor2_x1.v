// Differential XOR2: Y is A exclusive-or B, Y_N is its complement.
module mcml_xor2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;

  assign Y = A ^ B;
  assign Y_N = ~(A ^ B);

  specify
    (A => Y) = (0.199, 0.306);
    (A => Y_N) = (0.198, 0.306);
    (A_N => Y) = (0.199, 0.306);
    (A_N => Y_N) = (0.198, 0.306);
    (B => Y) = (0.368, 0.627);
    (B => Y_N) = (0.367, 0.627);
    (B_N => Y) = (0.368, 0.627);
    (B_N => Y_N) = (0.367, 0.627);
  endspecify
endmodule
