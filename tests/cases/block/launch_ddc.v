module launch_ddc (clk, q);
  input clk;
  output q;
  wire n1, n1_b;

  kb_detff_1 u_first (.CLK(clk), .D(q), .Q(n1), .QB(n1_b));
  kb_ddc_1 u_ddc (.CLK(clk), .D(n1), .Q(q));
endmodule
