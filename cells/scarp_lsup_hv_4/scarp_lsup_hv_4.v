// scarp_lsup_hv_4: 1.2 V -> 3.3 V level shifter (non-inverting), drive 4
module scarp_lsup_hv_4 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
