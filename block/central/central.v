module central (clk, rst_n, d_chain, d_kit, dl_in,
                q_chain, qb_chain, q_sync, y_pulse, y_join, y_line, w_flag,
                qc_chain, wc_flag);
  input clk, rst_n, d_chain, d_kit, dl_in;
  output q_chain, qb_chain, q_sync, y_pulse, y_join, y_line, w_flag;
  output qc_chain, wc_flag;

  wire chain0, chain1, chain2, chain3;
  wire kit_q, kit_latched;
  wire line0, line1, line2, line3;
  wire warn, warn_corr;

  // five-stage shift chain
  kb_detff_1 u_chain0 (.CLK(clk), .D(d_chain), .Q(chain0), .QB());
  kb_detff_1 u_chain1 (.CLK(clk), .D(chain0), .Q(chain1), .QB());
  kb_detff_1 u_chain2 (.CLK(clk), .D(chain1), .Q(chain2), .QB());
  kb_detff_1 u_chain3 (.CLK(clk), .D(chain2), .Q(chain3), .QB());
  kb_detff_1 u_chain4 (.CLK(clk), .D(chain3), .Q(q_chain), .QB(qb_chain));

  // The kit flip-flop launches at the rising edge, so its data is held in a
  // latch that opens at the falling edge before it reaches the DET-FF.
  sg13g2_dfrbp_1 u_kit_ff (.CLK(clk), .D(d_kit), .RESET_B(rst_n), .Q(kit_q), .Q_N());
  sg13g2_dllrq_1 u_kit_latch (.D(kit_q), .GATE_N(clk), .RESET_B(rst_n), .Q(kit_latched));
  kb_detff_1 u_sync (.CLK(clk), .D(kit_latched), .Q(q_sync), .QB());

  // The warning of a DET-FF on the chain is taken by a kit flip-flop at the
  // rising edge, where W falls, so the CLK rising to W falling arc is timed
  // for hold.
  kb_detffw_1 u_warn (.CLK(clk), .D(chain2), .Q(), .QB(), .W(warn));
  sg13g2_dfrbp_1 u_warn_ff (.CLK(clk), .D(warn), .RESET_B(rst_n), .Q(w_flag), .Q_N());

  // the corrected DET-FF on the chain, its W taken in the same way
  kb_ddc_1 u_corr (.CLK(clk), .D(chain3), .Q(), .QB(), .QC(qc_chain), .W(warn_corr));
  sg13g2_dfrbp_1 u_corr_ff (.CLK(clk), .D(warn_corr), .RESET_B(rst_n), .Q(wc_flag), .Q_N());

  // delay line and an edge pulse from its ends
  kb_cdly_1 u_line0 (.A(dl_in), .X(line0));
  kb_cdly_2 u_line1 (.A(line0), .X(line1));
  kb_cdly_1 u_line2 (.A(line1), .X(line2));
  kb_cdly_2 u_line3 (.A(line2), .X(line3));
  sg13g2_xor2_1 u_pulse (.A(dl_in), .B(line3), .X(y_pulse));

  // C-elements: chain taps with the handed-over bit, and the line's taps
  kb_c3_1 u_join0 (.A(chain1), .B(chain3), .C(q_sync), .Y(y_join));
  kb_c3_1 u_join1 (.A(dl_in), .B(line1), .C(line3), .Y(y_line));
endmodule
