// scarp_isohi_1: isolation cell (1.2 V domain), X clamped high while ISO = 1
module scarp_isohi_1 (A, ISO, X);
  input A;
  input ISO;
  output X;
  assign X = A | ISO;
endmodule
