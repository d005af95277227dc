module launch_mixed (clk, rst_n, d, e, q);
  input clk, rst_n, d, e;
  output q;
  wire n1, n1_b, n2, n3, q_b;

  sg13g2_dfrbp_1 u_flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n1), .Q_N(n1_b));
  sg13g2_dllrq_1 u_latch (.D(n1), .GATE_N(clk), .RESET_B(rst_n), .Q(n2));
  sg13g2_and2_1 u_and (.A(n2), .B(e), .X(n3));
  kb_detff_1 u_detff (.CLK(clk), .D(n3), .Q(q), .QB(q_b));
endmodule
