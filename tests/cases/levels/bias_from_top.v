// The bias line of the latches taken from an L1 input.
module bias_from_top (vb_in, clk, clk_n, iref, q, q_n, VCC, VEE);
  (* cml_level = "L2" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  (* cml_level = "L1" *) input vb_in;
  output q, q_n;
  inout VCC, VEE;
  wire m, m_n;

  cml_bias XBIAS (.IREF(iref), .VB(), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XMASTER (.D(q_n), .D_N(q), .CLK(clk), .CLK_N(clk_n), .Q(m), .Q_N(m_n), .VB(vb_in), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XSLAVE (.D(m), .D_N(m_n), .CLK(clk_n), .CLK_N(clk), .Q(q), .Q_N(q_n), .VB(vb_in), .VCC(VCC), .VEE(VEE));
endmodule
