`timescale 1ns/1ps
module scarp_tinv (input A, output Y);
  assign Y = ~A;
endmodule
