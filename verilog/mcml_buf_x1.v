// Differential buffer: Y follows A, Y_N is its complement.
module mcml_buf_x1 (A, A_N, Y, Y_N);
  input A;
  input A_N;
  output Y;
  output Y_N;

  assign Y = A;
  assign Y_N = ~A;

  specify
    (A => Y) = (0.305, 0.528);
    (A => Y_N) = (0.302, 0.525);
    (A_N => Y) = (0.305, 0.528);
    (A_N => Y_N) = (0.302, 0.525);
  endspecify
endmodule
