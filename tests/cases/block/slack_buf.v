module slack_buf (clk_a, clk_b, a, b, ya, yb);
  input clk_a, clk_b, a, b;
  output ya, yb;
  wire qa, qb;
  sg13g2_dfrbp_1 u_ra (.CLK(clk_a), .D(a), .RESET_B(1'b1), .Q(qa), .Q_N());
  sg13g2_dfrbp_1 u_sa (.CLK(clk_a), .D(qa), .RESET_B(1'b1), .Q(ya), .Q_N());
  sg13g2_dfrbp_1 u_rb (.CLK(clk_b), .D(b), .RESET_B(1'b1), .Q(qb), .Q_N());
  sg13g2_dfrbp_1 u_sb (.CLK(clk_b), .D(qb), .RESET_B(1'b1), .Q(yb), .Q_N());
endmodule
