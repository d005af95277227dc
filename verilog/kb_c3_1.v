`timescale 1ns/1ps
module kb_c3_1 (A, B, C, Y);
  input A, B, C;
  output Y;
  reg state;

  initial state = 1'b0;

  always @(A or B or C) begin
    if (A & B & C)
      state = 1'b1;
    else if (!A & !B & !C)
      state = 1'b0;
  end

  assign Y = state;
endmodule
