// A latch data pin connected twice.
module pin_twice (clk, clk_n, iref, q, q_n, VCC, VEE);
  (* cml_level = "L2" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  output q, q_n;
  inout VCC, VEE;
  wire vb, m, m_n;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XMASTER (.D(q_n), .D_N(q), .D(q), .CLK(clk), .CLK_N(clk_n), .Q(m), .Q_N(m_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XSLAVE (.D(m), .D_N(m_n), .CLK(clk_n), .CLK_N(clk), .Q(q), .Q_N(q_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
