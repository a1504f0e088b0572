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
    (A => Y) = (0.236, 0.363);
    (A => Y_N) = (0.214, 0.319);
    (A_N => Y) = (0.236, 0.363);
    (A_N => Y_N) = (0.214, 0.319);
    (B => Y) = (0.340, 0.565);
    (B => Y_N) = (0.331, 0.561);
    (B_N => Y) = (0.340, 0.565);
    (B_N => Y_N) = (0.331, 0.561);
  endspecify
endmodule
