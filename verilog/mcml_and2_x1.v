// Differential AND2: Y is A and B, Y_N is its complement.
module mcml_and2_x1 (A, A_N, B, B_N, Y, Y_N);
  input A;
  input A_N;
  input B;
  input B_N;
  output Y;
  output Y_N;

  assign Y = A & B;
  assign Y_N = ~(A & B);

  specify
    (A => Y) = (0.103, 0.230);
    (A => Y_N) = (0.079, 0.209);
    (A_N => Y) = (0.103, 0.230);
    (A_N => Y_N) = (0.079, 0.209);
    (B => Y) = (0.204, 0.369);
    (B => Y_N) = (0.190, 0.367);
    (B_N => Y) = (0.204, 0.369);
    (B_N => Y_N) = (0.190, 0.367);
  endspecify
endmodule
