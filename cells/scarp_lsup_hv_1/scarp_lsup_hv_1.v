// scarp_lsup_hv_1: 1.2 V -> 3.3 V level shifter (non-inverting)
module scarp_lsup_hv_1 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
