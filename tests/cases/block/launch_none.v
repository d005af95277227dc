module launch_none (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire q_b;

  sg13g2_dfrbp_1 u_flop (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(q), .Q_N(q_b));
endmodule
