// scarp_rxtol3: 3xVDD-tolerant receiver. Hand-written model: DIN follows the pad level.
`timescale 1ns/1ps
module scarp_rxtol3 (input PAD, output DIN);
  assign DIN = PAD;
endmodule
