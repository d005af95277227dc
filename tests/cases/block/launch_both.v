module launch_both (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire n1, n1_b, n2, n2_b, n3, q_b;

  sg13g2_dfrbp_1 u_flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n1), .Q_N(n1_b));
  kb_detff_1 u_first (.CLK(clk), .D(d), .Q(n2), .QB(n2_b));
  sg13g2_and2_1 u_and (.A(n1), .B(n2), .X(n3));
  kb_detff_1 u_second (.CLK(clk), .D(n3), .Q(q), .QB(q_b));
endmodule
