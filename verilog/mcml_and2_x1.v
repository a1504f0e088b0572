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
    (A => Y) = (0.219, 0.341);
    (A => Y_N) = (0.197, 0.315);
    (A_N => Y) = (0.219, 0.341);
    (A_N => Y_N) = (0.197, 0.315);
    (B => Y) = (0.330, 0.551);
    (B => Y_N) = (0.321, 0.547);
    (B_N => Y) = (0.330, 0.551);
    (B_N => Y_N) = (0.321, 0.547);
  endspecify
endmodule
