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
    (A => Y) = (0.183, 0.303);
    (A => Y_N) = (0.184, 0.304);
    (A_N => Y) = (0.183, 0.303);
    (A_N => Y_N) = (0.184, 0.304);
    (B => Y) = (0.359, 0.610);
    (B => Y_N) = (0.358, 0.610);
    (B_N => Y) = (0.359, 0.610);
    (B_N => Y_N) = (0.358, 0.610);
  endspecify
endmodule
