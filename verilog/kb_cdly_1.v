`timescale 1ns/1ps
module kb_cdly_1 (A, X);
  input A;
  output X;

  buf (X, A);
endmodule
