// scarp_inv_8: Y = !A. Hand-written model.
`timescale 1ns/1ps
module scarp_inv_8 (input A, output Y);
  assign Y = ~A;
endmodule
