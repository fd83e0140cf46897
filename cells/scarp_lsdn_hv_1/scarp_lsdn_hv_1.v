// scarp_lsdn_hv_1: 3.3 V -> 1.2 V level shifter (non-inverting)
module scarp_lsdn_hv_1 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
