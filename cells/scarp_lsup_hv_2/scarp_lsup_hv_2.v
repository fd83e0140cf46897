// scarp_lsup_hv_2: 1.2 V -> 3.3 V level shifter (non-inverting), drive 2
module scarp_lsup_hv_2 (A, X);
  input A;
  output X;
  assign X = A;
endmodule
