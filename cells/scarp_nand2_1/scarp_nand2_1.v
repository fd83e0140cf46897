// scarp_nand2_1: Y = !(A & B). Hand-written model.
`timescale 1ns/1ps
module scarp_nand2_1 (input A, input B, output Y);
  assign Y = ~(A & B);
endmodule
