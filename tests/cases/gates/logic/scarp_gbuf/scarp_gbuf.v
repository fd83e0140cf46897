// Test model for the logic gates (issue 34): a buffer.
module scarp_gbuf (input A, output Y);
  assign Y = A;
endmodule
