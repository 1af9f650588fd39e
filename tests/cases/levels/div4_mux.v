// Divide-by-2 and divide-by-4 with a 2:1 selector, every L1 output shifted before an L2 input.
module div4_mux (clk, clk_n, iref, sel, sel_n, y, y_n, VCC, VEE);
  (* cml_level = "L1" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  (* cml_level = "L2" *) input sel, sel_n;
  output y, y_n;
  inout VCC, VEE;
  wire vb;
  wire ck1, ck1_n, ck2, ck2_n, ck3, ck3_n, ck4, ck4_n;
  wire m1, m1_n, q1, q1_n, m2, m2_n, q2, q2_n;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));

  // FIRST DIVIDE-BY-2
  cml_ef_1 XEF1 (.A(clk), .A_N(clk_n), .Y(ck1), .Y_N(ck1_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_1 XEF2 (.A(clk_n), .A_N(clk), .Y(ck2), .Y_N(ck2_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XM1 (.D(q1_n), .D_N(q1), .CLK(ck1), .CLK_N(ck1_n), .Q(m1), .Q_N(m1_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XS1 (.D(m1), .D_N(m1_n), .CLK(ck2), .CLK_N(ck2_n), .Q(q1), .Q_N(q1_n), .VB(vb), .VCC(VCC), .VEE(VEE));

  // SECOND DIVIDE-BY-2
  cml_ef_1 XEF3 (.A(q1), .A_N(q1_n), .Y(ck3), .Y_N(ck3_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_1 XEF4 (.A(q1_n), .A_N(q1), .Y(ck4), .Y_N(ck4_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XM2 (.D(q2_n), .D_N(q2), .CLK(ck3), .CLK_N(ck3_n), .Q(m2), .Q_N(m2_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XS2 (.D(m2), .D_N(m2_n), .CLK(ck4), .CLK_N(ck4_n), .Q(q2), .Q_N(q2_n), .VB(vb), .VCC(VCC), .VEE(VEE));

  // SELECTOR
  cml_mux2_1 XMUX (.D0(q1), .D0_N(q1_n), .D1(q2), .D1_N(q2_n), .S(sel), .S_N(sel_n),
                   .Y(y), .Y_N(y_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
