module launch_flop (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire n1, n1_b, q_b;

  sg13g2_dfrbp_1 u_flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n1), .Q_N(n1_b));
  kb_detff_1 u_detff (.CLK(clk), .D(n1), .Q(q), .QB(q_b));
endmodule
