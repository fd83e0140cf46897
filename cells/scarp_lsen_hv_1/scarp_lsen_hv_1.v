// scarp_lsen_hv_1: 1.2 V -> 3.3 V enable level shifter; X low while EN (3.3 V domain) is low
module scarp_lsen_hv_1 (A, EN, X);
  input A;
  input EN;
  output X;
  assign X = A & EN;
endmodule
