// origin: written for scarp-shift (issue 34): the model of the planted three-state pad
`timescale 1ns/1ps
module scarp_gtri (input OE, input A, inout PAD, output DIN);
  assign PAD = OE ? A : 1'bz;
  assign DIN = PAD;
endmodule
