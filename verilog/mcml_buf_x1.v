// Differential buffer: Y follows A, Y_N is its complement.
module mcml_buf_x1 (A, A_N, Y, Y_N);
  input A;
  input A_N;
  output Y;
  output Y_N;

  assign Y = A;
  assign Y_N = ~A;
endmodule
