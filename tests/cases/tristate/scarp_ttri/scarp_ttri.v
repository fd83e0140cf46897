`timescale 1ns/1ps
module scarp_ttri (input A, input OE, inout PAD, output DIN);
  assign PAD = OE ? A : 1'bz;
  assign DIN = PAD;
endmodule
