// scarp_lsbias: level converter GND/VDD -> VDD/VDD2. Hand-written model (logic levels).
`timescale 1ns/1ps
module scarp_lsbias (input A, output Z, output ZB);
  assign Z = A;
  assign ZB = ~A;
endmodule
