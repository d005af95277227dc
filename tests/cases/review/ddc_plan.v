`timescale 1ns/1ps
// the DDC as the plan states it: QC = Q xor WH, WH a latch on X = E xor F
module ddc_plan (input D, input CLK, output reg Q, output QC);
  reg E, master, F, WH;
  wire X = E ^ F;
  reg enable;

  initial begin
    Q = 0; E = 0; master = 0; F = 0; WH = 0; enable = 0;
  end

  // E: negative latch into positive latch, D at the rising edge
  always @(D or CLK) if (!CLK) master = D;
  always @(posedge CLK) E = master;
  // F: positive latch, D at the falling edge
  always @(D or CLK) if (CLK) F = D;
  // C-element output stage
  always @(negedge CLK) if (E == F) Q = E;
  // warning enable from Cd falling, 0.1 ns after the falling edge, to the rising edge
  always @(negedge CLK) #0.1 enable = 1;
  always @(posedge CLK) enable = 0;
  always @(X or enable) if (enable) WH = X;

  assign QC = Q ^ WH;
endmodule

module review_case2;
  reg D = 0, CLK = 0;
  wire Q, QC;
  reg intended;
  ddc_plan dut (.D(D), .CLK(CLK), .Q(Q), .QC(QC));

  always #1 CLK = ~CLK;

  initial begin
    // cycle 0: settle with D = 0
    @(negedge CLK); @(negedge CLK);
    // cycle 1: D rises late, inside the high phase
    @(posedge CLK); #0.5 D = 1;
    @(negedge CLK); intended = D; #0.5 $display("cycle 1: D@fall=%b Q=%b QC=%b", intended, Q, QC);
    // cycle 2: D falls late
    @(posedge CLK); #0.5 D = 0;
    @(negedge CLK); intended = D; #0.5 $display("cycle 2: D@fall=%b Q=%b QC=%b", intended, Q, QC);
    $finish;
  end
endmodule
