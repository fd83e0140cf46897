// scarp_trxtol3: 3xVDD-tolerant transceiver. Hand-written model: the pad is driven with A
// while OE is high and released (high impedance) while OE is low; DIN follows the pad.
`timescale 1ns/1ps
module scarp_trxtol3 (input A, input OE, inout PAD, output DIN);
  assign PAD = OE ? A : 1'bz;
  assign DIN = PAD;
endmodule
