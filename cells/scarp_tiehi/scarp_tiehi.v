// scarp_tiehi: constant one. Hand-written model.
`timescale 1ns/1ps
module scarp_tiehi (output L_HI);
  assign L_HI = 1'b1;
endmodule
