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
    (A => Y) = (0.222, 0.348);
    (A => Y_N) = (0.199, 0.320);
    (A_N => Y) = (0.222, 0.348);
    (A_N => Y_N) = (0.199, 0.320);
    (B => Y) = (0.333, 0.563);
    (B => Y_N) = (0.324, 0.558);
    (B_N => Y) = (0.333, 0.563);
    (B_N => Y_N) = (0.324, 0.558);
  endspecify
endmodule
