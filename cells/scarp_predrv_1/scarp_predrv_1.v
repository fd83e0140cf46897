// scarp_predrv_1: PU_N = !(A & OE); PD = !A & OE. Hand-written model.
`timescale 1ns/1ps
module scarp_predrv_1 (input A, input OE, output PU_N, output PD);
  assign PU_N = ~(A & OE);
  assign PD = ~A & OE;
endmodule
