// scarp_lsup3_lv: thin-oxide up-shifter, A at VDD (1.2 V), X at VDDH (3.3 V). Hand-written model.
`timescale 1ns/1ps
module scarp_lsup3_lv (input A, output X);
  assign X = A;
endmodule
