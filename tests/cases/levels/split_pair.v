// Two clock shifters on one pair, the master's clock taken half from each.
module split_pair (clk, clk_n, iref, q, q_n, VCC, VEE);
  (* cml_level = "L1" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  output q, q_n;
  inout VCC, VEE;
  wire vb, cka, cka_n, ckb, ckb_n, m, m_n;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_1 XEF_A (.A(clk), .A_N(clk_n), .Y(cka), .Y_N(cka_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_1 XEF_B (.A(clk), .A_N(clk_n), .Y(ckb), .Y_N(ckb_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XMASTER (.D(q_n), .D_N(q), .CLK(cka), .CLK_N(ckb_n), .Q(m), .Q_N(m_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XSLAVE (.D(m), .D_N(m_n), .CLK(cka_n), .CLK_N(cka), .Q(q), .Q_N(q_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
