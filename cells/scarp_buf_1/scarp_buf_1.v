// scarp_buf_1: X = A. Hand-written model.
`timescale 1ns/1ps
module scarp_buf_1 (input A, output X);
  assign X = A;
endmodule
