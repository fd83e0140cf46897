// scarp_tielo: constant zero. Hand-written model.
`timescale 1ns/1ps
module scarp_tielo (output L_LO);
  assign L_LO = 1'b0;
endmodule
